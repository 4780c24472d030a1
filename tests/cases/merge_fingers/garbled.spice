.subckt leg VSS G D S
X0 S G D VSS sg13_lv_nmos w=0.15u l=5u ng
.ends leg
