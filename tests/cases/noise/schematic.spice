.subckt comp_core VDD VSS IBIAS CLK INP INN T0 T1 T2 T3 T4 T5 CAL DEC
XDT VDD VSS INP INN PCHX PCHY TAIL TAILB IBIAS DEC comp_dt
.ends comp_core
