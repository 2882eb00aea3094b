* prim_nmos: two lv nMOS in one substrate-tap ring
.subckt prim_nmos D1 G1 D2 G2 VSS
XM1 D1 G1 VSS VSS sg13_lv_nmos w=12u l=0.5u ng=3 m=1
XM2 D2 G2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
