[loop]
bits = 5
osr = 16
k1 = 1.0 k2 = 1.0
