* tail_clk: tail clock of the comparator (arnica-sar comparator core). Hand-written.
* Two inverters on VDD from CLK: TAILB drives the latch's tail PMOS, TAIL the first stage's tail
* switch. An inverter chain is a few tens of ps against a starved release of about 2 ns, so the
* tail leads the earliest release (code 63) at every corner (architecture, R3).
.subckt tail_clk VDD VSS CLK TAILB TAIL
* first inverter: drives the latch tail PMOS gate (about 2 fF) and the second inverter
XI1P TAILB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XI1N TAILB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* second inverter: drives the tail switch gate (8 um of gate, about 10 fF) in about 50 ps
XI2P TAIL TAILB VDD VDD sg13_lv_pmos w=2u l=0.13u
XI2N TAIL TAILB VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends tail_clk
