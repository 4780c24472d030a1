.subckt trim_idac VDD VSS D K VC T0 T1 T2 T3 T4 T5 H
* one unit is 0.15 um / 5 um: moderate to strong inversion at every corner (gm/I 8-11 /V at
* 0.3 uA), where 4 mV of threshold mismatch moves a unit by about 4 %
XMD VBS VBS VSS VSS sg13_lv_nmos w=3.15u l=5u ng=21

* cascode bias VC = VBS + VGS of a cascode unit at a quarter of its density, so that every leg's
* drain node sits below VBS, below the trip of S at every corner; L = 1 um for its lower threshold,
* which leaves the PMOS mirror above it 0.2 V at ss_cold
XMC VC VC VBS VSS sg13_lv_nmos w=25.2u l=1u ng=42

* decoupling: at CLK rise K falls to VSS and the legs draw their inversion charge from VBS
XMDC VSS VBS VSS VSS sg13_lv_nmos w=20u l=20u ng=4
XMCC VSS VC VSS VSS sg13_lv_nmos w=40u l=40u ng=8

* base leg, 210 units, under its own cascode
XMB NB VBS K VSS sg13_lv_nmos w=31.5u l=5u ng=210
XSB D VC NB VSS sg13_lv_nmos w=31.5u l=1u ng=210

* binary legs, and one unit H that path A adds while the calibration decides, the shift toward a
* centred residual (a half unit, made as a split or as a series pair, did not reach D during the
* release). A set bit puts VC on the leg's cascode through a transmission gate (a PMOS alone
* passed VC to the 32-unit cascode in some 10 ns at ff_cold), and the cascode carries the leg from
* D. A clear bit grounds the cascode's gate and hands the leg to VDD through an NMOS, so its drain
* node never pulls on D. No PMOS clamp: its well kept the reset away from the leg's node, whose
* wiring then slowed the small legs. Leg gates stay on VBS, because switching the gates of long-L
* units drew up to 0.5 pC from VBS at each code change. Each leg with its switches is 2^k fingers
* of one unit, and the junctions are given a unit at a time, as the array of unit devices has them.
XL0 N0 VBS K VSS sg13_lv_nmos w=0.15u l=5u ng=1 as=0.0285p ad=0.0285p ps=0.53u pd=0.53u
XS0 D G0 N0 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.0285p ad=0.0285p ps=0.53u pd=0.53u
XGN0 G0 T0 VC VSS sg13_lv_nmos w=0.15u l=0.13u
XGP0 G0 T0B VC VDD sg13_lv_pmos w=0.15u l=0.13u
XGD0 G0 T0B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XR0 VDD T0B N0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0285p ad=0.0285p ps=0.53u pd=0.53u
XL1 N1 VBS K VSS sg13_lv_nmos w=0.3u l=5u ng=2 as=0.057p ad=0.057p ps=1.06u pd=1.06u
XS1 D G1 N1 VSS sg13_lv_nmos w=0.3u l=1u ng=2 as=0.057p ad=0.057p ps=1.06u pd=1.06u
XGN1 G1 T1 VC VSS sg13_lv_nmos w=0.15u l=0.13u
XGP1 G1 T1B VC VDD sg13_lv_pmos w=0.15u l=0.13u
XGD1 G1 T1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XR1 VDD T1B N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.057p ad=0.057p ps=1.06u pd=1.06u
XL2 N2 VBS K VSS sg13_lv_nmos w=0.6u l=5u ng=4 as=0.114p ad=0.114p ps=2.12u pd=2.12u
XS2 D G2 N2 VSS sg13_lv_nmos w=0.6u l=1u ng=4 as=0.114p ad=0.114p ps=2.12u pd=2.12u
XGN2 G2 T2 VC VSS sg13_lv_nmos w=0.15u l=0.13u
XGP2 G2 T2B VC VDD sg13_lv_pmos w=0.15u l=0.13u
XGD2 G2 T2B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XR2 VDD T2B N2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.114p ad=0.114p ps=2.12u pd=2.12u
XL3 N3 VBS K VSS sg13_lv_nmos w=1.2u l=5u ng=8 as=0.228p ad=0.228p ps=4.24u pd=4.24u
XS3 D G3 N3 VSS sg13_lv_nmos w=1.2u l=1u ng=8 as=0.228p ad=0.228p ps=4.24u pd=4.24u
XGN3 G3 T3 VC VSS sg13_lv_nmos w=0.3u l=0.13u
XGP3 G3 T3B VC VDD sg13_lv_pmos w=0.3u l=0.13u
XGD3 G3 T3B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XR3 VDD T3B N3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.228p ad=0.228p ps=4.24u pd=4.24u
XL4 N4 VBS K VSS sg13_lv_nmos w=2.4u l=5u ng=16 as=0.456p ad=0.456p ps=8.48u pd=8.48u
XS4 D G4 N4 VSS sg13_lv_nmos w=2.4u l=1u ng=16 as=0.456p ad=0.456p ps=8.48u pd=8.48u
XGN4 G4 T4 VC VSS sg13_lv_nmos w=0.6u l=0.13u
XGP4 G4 T4B VC VDD sg13_lv_pmos w=0.6u l=0.13u
XGD4 G4 T4B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XR4 VDD T4B N4 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.456p ad=0.456p ps=8.48u pd=8.48u
XL5 N5 VBS K VSS sg13_lv_nmos w=4.8u l=5u ng=32 as=0.912p ad=0.912p ps=16.96u pd=16.96u
XS5 D G5 N5 VSS sg13_lv_nmos w=4.8u l=1u ng=32 as=0.912p ad=0.912p ps=16.96u pd=16.96u
XGN5 G5 T5 VC VSS sg13_lv_nmos w=1.2u l=0.13u
XGP5 G5 T5B VC VDD sg13_lv_pmos w=1.2u l=0.13u
XGD5 G5 T5B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XR5 VDD T5B N5 VSS sg13_lv_nmos w=4.8u l=0.13u ng=32 as=0.912p ad=0.912p ps=16.96u pd=16.96u
XLH NH VBS K VSS sg13_lv_nmos w=0.15u l=5u ng=1 as=0.0285p ad=0.0285p ps=0.53u pd=0.53u
XSH D GH NH VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.0285p ad=0.0285p ps=0.53u pd=0.53u
XGNH GH H VC VSS sg13_lv_nmos w=0.15u l=0.13u
XGPH GH HB VC VDD sg13_lv_pmos w=0.15u l=0.13u
XGDH GH HB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRH VDD HB NH VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0285p ad=0.0285p ps=0.53u pd=0.53u

* code inverters
XI0P T0B T0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI0N T0B T0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI1P T1B T1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI1N T1B T1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI2P T2B T2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI2N T2B T2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI3P T3B T3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI3N T3B T3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI4P T4B T4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI4N T4B T4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI5P T5B T5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI5N T5B T5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XIHP HB H VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIHN HB H VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends trim_idac
