* prech_drv: current-starved release of one precharge switch
.subckt prech_drv VDD VSS CLK PRE S K PCH
* 16 um holds S within 25 mV of VDD against 100 uA at ss_cold, where 2 um let it sag 0.2 V
XMPS S PRE VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8

* foot
XMNK K CLK VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5

* starved node on an NMOS gate, whose corner runs against those of RG and the MIM on X and Y
* 2.95/2.95 um gives up what the drawn core's wiring adds to S (43 fF, make layout), so that the
* node keeps the charge that the trim step was sized for
XCS VSS S VSS VSS sg13_lv_nmos w=2.95u l=2.95u

* output inverter, weak PMOS, so that it trips near an NMOS threshold as the latch does
XMIN PCH S VSS VSS sg13_lv_nmos w=2u l=0.13u
XMIP PCH S VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends prech_drv
