* prim_taps: an nMOS in a substrate-tap ring, a pMOS in an n-well tap ring, a via stack to TopMetal1
.subckt prim_taps DN GN DP GP VDD VSS
XMN DN GN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP DP GP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends
