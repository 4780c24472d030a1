.subckt prech_drv VDD VSS CLK PRE S K PCH
XMPS S PRE VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
XCS VSS S VSS VSS sg13_lv_nmos w=2.5u l=4u
XMIN PCH S VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends prech_drv
