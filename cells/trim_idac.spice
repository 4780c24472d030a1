* trim_idac: current DAC of one precharge path, base leg and six binary legs
.subckt trim_idac VDD VSS D K VC T0 T1 T2 T3 T4 T5 H
* unit 0.15/5 um, moderate to strong inversion at every corner
XMD VBS VBS VSS VSS sg13_lv_nmos w=3.15u l=5u ng=21

* cascode bias a cascode VGS above VBS, so that every leg's drain node sits below the trip of S
XMC VC VC VBS VSS sg13_lv_nmos w=25.2u l=1u ng=42

* decoupling against the legs' inversion charge at CLK rise
XMDC VSS VBS VSS VSS sg13_lv_nmos w=20u l=20u ng=4
XMCC VSS VC VSS VSS sg13_lv_nmos w=40u l=40u ng=8

* every unit is one drawn cell with its unit finger, cascode, reset and gate switch, so that a
* leg's node and its cascode gate carry the capacitance of 2^k cells
* junctions as drawn

* base leg, cascode gate switched on and reset held off like a set leg's
XMB NB VBS K VSS sg13_lv_nmos w=31.5u l=5u ng=210 ad=15.64p as=21.11p pd=160.7u ps=281.4u
XSB D GB NB VSS sg13_lv_nmos w=31.5u l=1u ng=210 ad=11.65p as=15.64p pd=155.4u ps=160.7u
XGPB GB VSS VC VDD sg13_lv_pmos w=31.5u l=0.13u ng=210
XGDB GB VSS VSS VSS sg13_lv_nmos w=31.5u l=0.13u ng=210
XRB VDD VSS NB VSS sg13_lv_nmos w=31.5u l=0.13u ng=210 ad=21.11p as=15.64p pd=281.4u ps=160.7u

* binary legs and the calibration unit H
XL0 N0 VBS K VSS sg13_lv_nmos w=0.15u l=5u ng=1 ad=0.0745p as=0.1005p pd=0.765u ps=1.34u
XS0 D G0 N0 VSS sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.0555p as=0.0745p pd=0.74u ps=0.765u
XGP0 G0 T0B VC VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XGD0 G0 T0B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XR0 VDD T0B N0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.1005p as=0.0745p pd=1.34u ps=0.765u

XL1 N1 VBS K VSS sg13_lv_nmos w=0.3u l=5u ng=2 ad=0.149p as=0.201p pd=1.53u ps=2.68u
XS1 D G1 N1 VSS sg13_lv_nmos w=0.3u l=1u ng=2 ad=0.111p as=0.149p pd=1.48u ps=1.53u
XGP1 G1 T1B VC VDD sg13_lv_pmos w=0.3u l=0.13u ng=2
XGD1 G1 T1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2
XR1 VDD T1B N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 ad=0.201p as=0.149p pd=2.68u ps=1.53u

XL2 N2 VBS K VSS sg13_lv_nmos w=0.6u l=5u ng=4 ad=0.298p as=0.402p pd=3.06u ps=5.36u
XS2 D G2 N2 VSS sg13_lv_nmos w=0.6u l=1u ng=4 ad=0.222p as=0.298p pd=2.96u ps=3.06u
XGP2 G2 T2B VC VDD sg13_lv_pmos w=0.6u l=0.13u ng=4
XGD2 G2 T2B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4
XR2 VDD T2B N2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 ad=0.402p as=0.298p pd=5.36u ps=3.06u

XL3 N3 VBS K VSS sg13_lv_nmos w=1.2u l=5u ng=8 ad=0.596p as=0.804p pd=6.12u ps=10.72u
XS3 D G3 N3 VSS sg13_lv_nmos w=1.2u l=1u ng=8 ad=0.444p as=0.596p pd=5.92u ps=6.12u
XGP3 G3 T3B VC VDD sg13_lv_pmos w=1.2u l=0.13u ng=8
XGD3 G3 T3B VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=8
XR3 VDD T3B N3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=8 ad=0.804p as=0.596p pd=10.72u ps=6.12u

XL4 N4 VBS K VSS sg13_lv_nmos w=2.4u l=5u ng=16 ad=1.192p as=1.608p pd=12.24u ps=21.44u
XS4 D G4 N4 VSS sg13_lv_nmos w=2.4u l=1u ng=16 ad=0.888p as=1.192p pd=11.84u ps=12.24u
XGP4 G4 T4B VC VDD sg13_lv_pmos w=2.4u l=0.13u ng=16
XGD4 G4 T4B VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
XR4 VDD T4B N4 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16 ad=1.608p as=1.192p pd=21.44u ps=12.24u

XL5 N5 VBS K VSS sg13_lv_nmos w=4.8u l=5u ng=32 ad=2.384p as=3.216p pd=24.48u ps=42.88u
XS5 D G5 N5 VSS sg13_lv_nmos w=4.8u l=1u ng=32 ad=1.776p as=2.384p pd=23.68u ps=24.48u
XGP5 G5 T5B VC VDD sg13_lv_pmos w=4.8u l=0.13u ng=32
XGD5 G5 T5B VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=32
XR5 VDD T5B N5 VSS sg13_lv_nmos w=4.8u l=0.13u ng=32 ad=3.216p as=2.384p pd=42.88u ps=24.48u
XLH NH VBS K VSS sg13_lv_nmos w=0.15u l=5u ng=1 ad=0.0745p as=0.1005p pd=0.765u ps=1.34u
XSH D GH NH VSS sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.0555p as=0.0745p pd=0.74u ps=0.765u
XGPH GH HB VC VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XGDH GH HB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XRH VDD HB NH VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.1005p as=0.0745p pd=1.34u ps=0.765u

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
