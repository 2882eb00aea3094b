# The committed loop with the plan's first-cut capacitors, Cs = 31 Cu, so each DAC1 unit
# moves 1/31 of Cs FS where the quantizer levels are 1/32 apart.
[loop]
bits = 5
osr = 16
fs_hz = 50e6
full_scale_v = 1.2
k1 = 1
k2 = 1
k3 = 2
k4 = 2
k5 = 2
u_instant = 0.5
feedback_factor = 0.325
dac1_gain = 1.032258
