* trim legs of both paths at about 1.4 fF a unit and cascode gates at 2.6 fF a unit, every budget met
.subckt comp_core VDD VSS
X1 VSS sa VSS VSS sg13_lv_nmos w=3u l=3u ng=1 ad=1.02p as=0p pd=6.68u ps=0u pre_layout=0
X2 VSS sb VSS VSS sg13_lv_nmos w=4u l=2u ng=2 ad=0.9p as=0.9p pd=5.8u ps=5.8u pre_layout=0
X3 pchy sa VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u pre_layout=0
X4 VSS xia_nb VSS VSS sg13_lv_nmos w=20u l=20u ng=2 ad=5.3p as=0p pd=31.06u ps=0u pre_layout=0
X5 xdt_x VSS cap_cmim l=3.3u w=3.3u
Cw1 xia_nb VSS 2.84e-13
Cw2 xia_nb xia_n5 6e-15
Cw3 xia_nb sa 4e-15
Cw4 xia_n5 VSS 3.88e-14
Cw5 xia_n4 VSS 2.24e-14
Cw6 xia_n3 VDD 1.12e-14
Cw7 xia_n2 VSS 5.1e-15
Cw8 xia_n2 xia_n1 3e-16
Cw9 xia_n1 VSS 2.6e-15
Cw10 xia_n0 VSS 1.45e-15
Cw11 xia_nh VSS 1.3e-15
Cw12 sa VSS 1.6e-14
Cw13 xib_nb VSS 2.961e-13
Cw14 xib_n0 VSS 1.41e-15
Cw15 xib_n1 VSS 2.82e-15
Cw16 xib_n2 VSS 5.64e-15
Cw17 xib_n3 VSS 1.16e-14
Cw18 xib_n4 VSS 2.256e-14
Cw19 xib_n5 VSS 4.512e-14
Cw20 xib_nh VSS 1.41f
Cw21 sa sb 5e-16
Cw22 sb VSS 2.1e-14
Cw100 xia_g0 VSS 2.6e-15
Cw101 xia_g1 VSS 5.2e-15
Cw102 xia_g2 VSS 10.4e-15
Cw103 xia_g3 VSS 20.8e-15
Cw104 xia_g4 VSS 41.6e-15
Cw105 xia_g5 VSS 83.2e-15
Cw106 xia_gh VSS 2.6e-15
Cw107 xia_gb VSS 546e-15
Cw108 xib_g0 VSS 2.6e-15
Cw109 xib_g1 VSS 5.2e-15
Cw110 xib_g2 VSS 10.4e-15
Cw111 xib_g3 VSS 20.8e-15
Cw112 xib_g4 VSS 41.6e-15
Cw113 xib_g5 VSS 83.2e-15
Cw114 xib_gh VSS 2.6e-15
Cw115 xib_gb VSS 546e-15
Rfloat0 xdt_x 0 1e15
.ends comp_core
