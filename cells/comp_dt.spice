* comp_dt: double-tail dynamic comparator with SR output latch (arnica-sar comparator core).
* Hand-written. First stage: NMOS input pair discharges the integrating nodes X (INP side) and
* Y (INN side); each node has its own PMOS precharge switch whose gate (PCHX, PCHY) comes from its
* own precharge driver, so the release of X and Y can be skewed in time (the offset trim).
* The tail is a clocked switch (TAIL) over a current source mirrored from IBIAS (VBN), so the
* integration current does not follow process and temperature.
* Second stage: cross-coupled latch held reset by X and Y; the output that X releases is OUTP.
* DEC = 1 means INP > INN (input referred, offset included). Evaluates while TAIL is high.
.subckt comp_dt VDD VSS INP INN PCHX PCHY TAIL TAILB VBN DEC
* --- first stage ---
* input pair: W/L = 4/0.26 keeps VGS <= 0.5 V at 10 uA at ss_cold (CM 0.70 V leaves 0.2 V for the
* tail); W*L = 1.04 um2 gives about 5 mV of pair offset sigma, the rest comes from the release paths
XM1 X INP CS VSS sg13_lv_nmos w=4u l=0.26u ng=2
XM2 Y INN CS VSS sg13_lv_nmos w=4u l=0.26u ng=2
* tail switch: wide so that it drops < 20 mV at 30 uA
XMTS CS TAIL TC VSS sg13_lv_nmos w=4u l=0.13u ng=2
* tail current source: 8 unit fingers (1 um / 1 um) against the 2-finger IBIAS diode = 20 uA
XMTC TC VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=8
* precharge switches: recharge X, Y in well under the 15.6 ns low half; hold them within 30 mV
* of VDD against the tail current while the release is pending
XMPX X PCHX VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XMPY Y PCHY VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
* integration capacitors (kit MIM, 7 fF each): with the devices' own 15 fF they set T_int near
* 1 ns, so that the trim gain s = (I/gm)/T_int is about 0.1 mV/ps (architecture, trim budget)
XCX X VSS cap_cmim w=3.3u l=3.3u
XCY Y VSS cap_cmim w=3.3u l=3.3u
* --- second stage: latch ---
* latch tail PMOS: wide, so that LT stays near VDD and the cross-coupled pair keeps a loop gain
* well above 1 when X and Y fall together (a starved latch tail has a stable midpoint)
XMLT LT TAILB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMLP OUTP OUTN LT VDD sg13_lv_pmos w=2u l=0.13u
XMLN OUTN OUTP LT VDD sg13_lv_pmos w=2u l=0.13u
XMNP OUTP OUTN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMNN OUTN OUTP VSS VSS sg13_lv_nmos w=1u l=0.13u
* reset devices driven by X and Y: the latch fires when X or Y falls to an NMOS threshold
XMRP OUTP X VSS VSS sg13_lv_nmos w=1u l=0.13u
XMRN OUTN Y VSS VSS sg13_lv_nmos w=1u l=0.13u
* --- SR latch (NOR pair): holds the decision while both outputs are reset low ---
* Q = NOR(OUTN, QB), QB = NOR(OUTP, Q); minimum devices, equal loads on OUTP and OUTN
XS1P1 S1 OUTN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XS1P2 Q QB S1 VDD sg13_lv_pmos w=0.6u l=0.13u
XS1N1 Q OUTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XS1N2 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XS2P1 S2 OUTP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XS2P2 QB Q S2 VDD sg13_lv_pmos w=0.6u l=0.13u
XS2N1 QB OUTP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XS2N2 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* output buffer for DEC, and an equal dummy inverter on QB so that Q and QB see the same load
XOB1P QI Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XOB1N QI Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XOD1P QD QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XOD1N QD QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* second stage drives the logic's input cell and wiring (about 10 fF)
XOB2P DEC QI VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XOB2N DEC QI VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends comp_dt
