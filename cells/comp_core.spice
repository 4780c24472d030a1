* comp_core: comparator core with its time-domain trim, drawn as one layout
.subckt comp_core VDD VSS IBIAS CLK INP INN T0 T1 T2 T3 T4 T5 CAL DEC
* bias
XMB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XMB1 VBQ IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XMPQ VBQ VBQ VDD VDD sg13_lv_pmos w=4u l=1u ng=4
XMPG VGA VBQ VDD VDD sg13_lv_pmos w=4u l=1u ng=4

* starving current
* MGB is 8 times MGA and both run in weak inversion, so the current follows n kT/q ln 8 / RG
XMGA VGA VGA VSS VSS sg13_lv_nmos w=8u l=1u ng=8
XMGB VBP VGA GS VSS sg13_lv_nmos w=64u l=1u ng=64
XRG GS VSS VSS rppd w=0.5u l=9u
* RX lifts GS by a current nearly flat in temperature and rising with VDD, which takes the
* starving current's rise with VDD away and steepens its rise with temperature, so that the
* release skew follows the latch's integration time at 1.32 V and cold as at 1.08 V and hot
XRX VDD GS VSS rppd w=0.5u l=74.5u b=3
XMPD VBP VBP VDD VDD sg13_lv_pmos w=16u l=4u ng=8
* one cascode bias for both paths, so that the gate charge that a code change draws from it
* delays both releases alike; apart, the skew took some 20 cycles to settle after a carry
XMPA VC VBP VDD VDD sg13_lv_pmos w=16u l=4u ng=8
XMPB VC VBP VDD VDD sg13_lv_pmos w=16u l=4u ng=8

* tail clock
XTC VDD VSS CLK TAILB TAIL tail_clk

* precharge release, shared by both paths
XPE1 VBE VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=2
XPE2 VBE VBE VSS VSS sg13_lv_nmos w=1u l=2u
XPD1P PREB CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPD1N PREB CLK PS VSS sg13_lv_nmos w=0.5u l=0.13u
XPD1S PS VBE VSS VSS sg13_lv_nmos w=10u l=2u ng=5
* timing capacitor ten times the node's wiring, which made PRE 2.7 ns late against 3 fF
XPDC VSS PREB VSS VSS sg13_lv_nmos w=1.9u l=1.9u
* three inverters for a sharp PRE, because on a slow edge the path with more current starts first
XPD2P PR2 PREB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPD2N PR2 PREB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD3P PR3 PR2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XPD3N PR3 PR2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPD4P PRE PR3 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XPD4N PRE PR3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2

* path A, neutral code 27, releases Y
XIA VDD VSS SA KA VC VDD VDD VSS VDD VDD VSS CAL trim_idac
XPA VDD VSS CLK PRE SA KA PCHY prech_drv

* path B, trimmed, releases X
XIB VDD VSS SB KB VC T0 T1 T2 T3 T4 T5 VSS trim_idac
XPB VDD VSS CLK PRE SB KB PCHX prech_drv

* comparator
XDT VDD VSS INP INN PCHX PCHY TAIL TAILB IBIAS DEC comp_dt
.ends comp_core
