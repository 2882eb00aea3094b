* prim_pmos: two lv pMOS in one n-well tap ring
.subckt prim_pmos D1 G1 D2 G2 VDD
XM1 D1 G1 VDD VDD sg13_lv_pmos w=12u l=0.5u ng=3 m=1
XM2 D2 G2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
