* comp_core, extracted by Magic
.subckt comp_core VDD VSS IBIAS CLK INP INN T0 T1 T2 T3 T4 T5 CAL DEC
X0 xdt_outp xdt_outn VSS VSS sg13_lv_nmos w=1u l=0.13u
Cw0 xdt_x VSS 1e-15
.ends comp_core
