* comp_core: the comparator core of arnica-sar, drawn as one layout. Hand-written.
* comp_dt + two prech_drv paths + two trim_idac leg arrays + tail_clk + the bias from IBIAS.
* Path B (trimmed, T5..T0) releases X, the INP side: a higher code gives path B more current, an
* earlier release of X, and so makes DEC = 1 more likely. Path A is the same cells with the code
* tied to the neutral code 27 (0b011011), the harmonic centre of path B's end currents.
.subckt comp_core VDD VSS IBIAS CLK INP INN T0 T1 T2 T3 T4 T5 CAL DEC
* bias: IBIAS (5 uA) sinks into a 2-unit diode (1 um / 1 um units): VBN for the tail source
XMB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=2
* 5 uA copy into a PMOS diode, mirrored 1:1 into the diode of each trim_idac
XMB1 VBP IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XMPD VBP VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=4
XMPA VBSA VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=4
XMPB VBSB VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=4
* tail clock
XTC VDD VSS CLK TAILB TAIL tail_clk
* path A: fixed at the neutral code, releases Y (INN side)
XIA VDD VSS SA KA VBSA VDD VDD VSS VDD VDD VSS trim_idac
XPA VDD VSS CLK SA KA PCHY prech_drv
* path B: trimmed, releases X (INP side)
XIB VDD VSS SB KB VBSB T0 T1 T2 T3 T4 T5 trim_idac
XPB VDD VSS CLK SB KB PCHX prech_drv
* comparator
XDT VDD VSS INP INN PCHX PCHY TAIL TAILB IBIAS DEC comp_dt
.ends comp_core
