* prim_cmim: one 20 x 20 um MIM capacitor, top plate first
.subckt prim_cmim TOP BOT
XC1 TOP BOT cap_cmim w=20e-6 l=20e-6 m=1
.ends
