[loop]
bits = 5
osr = 16
fs_hz = 50e6
full_scale_v = 1.2
k1 = 1
k2 = 1
k3 = 2
k4 = 2
u_instant = 0.5
feedback_factor = 0.325
