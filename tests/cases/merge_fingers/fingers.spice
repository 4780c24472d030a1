* four fingers of one device, a separate device on another gate, and a wider finger
.subckt leg VSS G H D S
X0 S G D VSS sg13_lv_nmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.15u l=5u pre_layout=0
X1 S G D VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=5u pre_layout=0
X2 D G S VSS sg13_lv_nmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=5u pre_layout=0
X3 D G S VSS sg13_lv_nmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.15u l=5u pre_layout=0
X4 D H S VSS sg13_lv_nmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.15u l=5u pre_layout=0
X5 D G S VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=5u pre_layout=0
X6 D G S VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=1u pre_layout=0
Cw0 D G 2.812e-16
.ends leg
