* comp_dt: double-tail comparator with an SR output latch
.subckt comp_dt VDD VSS INP INN PCHX PCHY TAIL TAILB VBN DEC
* input pair, VGS under 0.5 V at 10 uA at ss_cold; 1.04 um2 for about 5 mV of offset sigma
XM1 X INP CS VSS sg13_lv_nmos w=4u l=0.26u ng=2
XM2 Y INN CS VSS sg13_lv_nmos w=4u l=0.26u ng=2

* tail
XMTS CS TAIL TC VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMTC TC VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=8

* precharge, released separately for the trim
XMPX X PCHX VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XMPY Y PCHY VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2

* integration capacitors, which set the trim gain
XCX X VSS cap_cmim w=2.6u l=2.6u
XCY Y VSS cap_cmim w=2.6u l=2.6u

* latch
* wide tail, because a starved latch tail has a stable midpoint
XMLT LT TAILB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMLP OUTP OUTN LT VDD sg13_lv_pmos w=2u l=0.13u
XMLN OUTN OUTP LT VDD sg13_lv_pmos w=2u l=0.13u
XMNP OUTP OUTN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMNN OUTN OUTP VSS VSS sg13_lv_nmos w=1u l=0.13u
XMRP OUTP X VSS VSS sg13_lv_nmos w=1u l=0.13u
XMRN OUTN Y VSS VSS sg13_lv_nmos w=1u l=0.13u

* sr latch
XS1P1 S1 OUTN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XS1P2 Q QB S1 VDD sg13_lv_pmos w=0.6u l=0.13u
XS1N1 Q OUTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XS1N2 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XS2P1 S2 OUTP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XS2P2 QB Q S2 VDD sg13_lv_pmos w=0.6u l=0.13u
XS2N1 QB OUTP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XS2N2 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* output buffer, and a dummy on QB for equal loads
XOB1P QI Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XOB1N QI Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XOD1P QD QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XOD1N QD QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XOB2P DEC QI VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XOB2N DEC QI VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends comp_dt
