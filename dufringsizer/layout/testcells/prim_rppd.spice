* prim_rppd: one straight rppd and a chain of five segments
.subckt prim_rppd RA RB CA CB VSS
XR1 RA RB VSS rppd w=0.5e-6 l=5e-6 m=1 b=0
XR2 CA C1 VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
XR3 C1 C2 VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
XR4 C2 C3 VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
XR5 C3 C4 VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
XR6 C4 CB VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
.ends
