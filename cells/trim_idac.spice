* trim_idac: starving legs of one precharge path (arnica-sar comparator core). Hand-written.
* A base leg of 210 units and 6 binary legs of 1..32 units, all of one unit device
* (W = 0.3 um, L = 2 um, one finger a unit), mirrored from the diode VBS (21 units) that comp_core
* feeds with 5 uA: unit current 0.24 uA, base 50 uA, span +30 % at code 63 (about +-13 % about the
* harmonic centre). Each binary leg is switched at its gate (VBS or VSS), so the drain load on the
* starved node D does not change with the code. Drains on D, sources on K (the clocked NMOS of
* prech_drv, at ground). Path A is the same cell with its code tied to the neutral code.
.subckt trim_idac VDD VSS D K VBS T0 T1 T2 T3 T4 T5
* diode: 21 units, L = 2 um for matching and output resistance
XMD VBS VBS VSS VSS sg13_lv_nmos w=6.3u l=2u ng=21
* decoupling of VBS (MOS capacitor, about 2 pF): at CLK rise the common source K of the legs falls
* from about 0.4 V to VSS and kicks VBS down through the legs' gate-source capacitance
XMDC VSS VBS VSS VSS sg13_lv_nmos w=40u l=5u ng=8
* base leg: 210 units
XMB D VBS K VSS sg13_lv_nmos w=63u l=2u ng=210
* binary legs: 2^k units each
XL0 D G0 K VSS sg13_lv_nmos w=0.3u l=2u ng=1
XL1 D G1 K VSS sg13_lv_nmos w=0.6u l=2u ng=2
XL2 D G2 K VSS sg13_lv_nmos w=1.2u l=2u ng=4
XL3 D G3 K VSS sg13_lv_nmos w=2.4u l=2u ng=8
XL4 D G4 K VSS sg13_lv_nmos w=4.8u l=2u ng=16
XL5 D G5 K VSS sg13_lv_nmos w=9.6u l=2u ng=32
* gate switches: Tk high passes VBS to Gk through an NMOS (VGS about 0.9 V); Tk low grounds Gk.
* The pass device scales with the leg (0.15 um a unit), so every leg's gate has the same RC
* (about 60 ps): the fall of K at CLK rise pulls each gate down through its own gate-source
* capacitance, and equal RC keeps the legs in ratio while they recover (an unscaled minimum
* switch gave the 32-unit leg about 4 units too little current).
XI0P T0B T0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI0N T0B T0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XG0N G0 T0 VBS VSS sg13_lv_nmos w=0.15u l=0.13u
XG0D G0 T0B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI1P T1B T1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI1N T1B T1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XG1N G1 T1 VBS VSS sg13_lv_nmos w=0.3u l=0.13u
XG1D G1 T1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI2P T2B T2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI2N T2B T2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XG2N G2 T2 VBS VSS sg13_lv_nmos w=0.6u l=0.13u
XG2D G2 T2B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI3P T3B T3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI3N T3B T3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XG3N G3 T3 VBS VSS sg13_lv_nmos w=1.2u l=0.13u
XG3D G3 T3B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI4P T4B T4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI4N T4B T4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XG4N G4 T4 VBS VSS sg13_lv_nmos w=2.4u l=0.13u
XG4D G4 T4B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI5P T5B T5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI5N T5B T5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XG5N G5 T5 VBS VSS sg13_lv_nmos w=4.8u l=0.13u
XG5D G5 T5B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends trim_idac
