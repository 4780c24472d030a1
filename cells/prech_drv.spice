.subckt prech_drv VDD VSS CLK PRE S K PCH
* precharge of S, released by PRE about 2 ns after the foot closes: the legs first fill their
* channels and settle their drain nodes while S is held on VDD, so S falls at the legs' steady
* current alone; 16 um holds S within about 25 mV of VDD against the legs' 100 uA at ss_cold,
* where a 2 um switch let it sag by 0.2 V, by an amount that differed between the paths
XMPS S PRE VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8

* foot: wide, so that K stays within a few mV of VSS at 100 uA
XMNK K CLK VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5

* starved node: an NMOS gate of about 150 fF, not MIM, because its corner (ff +7 %) runs against
* that of RG and of the MIM on X and Y, so the trim gain keeps across process
XCS VSS S VSS VSS sg13_lv_nmos w=3.5u l=3.5u

* output inverter: strong NMOS, weak PMOS, so that it trips near an NMOS threshold like the latch
XMIN PCH S VSS VSS sg13_lv_nmos w=2u l=0.13u
XMIP PCH S VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends prech_drv
