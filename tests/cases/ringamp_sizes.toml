# Odd and single resistor segments, several fingers, one-finger reset switch at the two-contact limit
[ringamp]
mn_reset = { w = 0.64, l = 0.13 }
mp1 = { w = 30.0, l = 0.5 }
mn1 = { w = 12.0, l = 0.5 }
mp2 = { w = 6.0, l = 0.3 }
mn2 = { w = 2.0, l = 0.3 }
mp3 = { w = 20.0, l = 0.13 }
mn3 = { w = 12.0, l = 0.13 }
r_os = { w = 0.5, l = 5.0, segments = 1 }
r_s = { w = 0.5, l = 40.0, segments = 7 }
r_f = { w = 0.5, l = 30.0, segments = 3 }
c_c = { w = 20.0, l = 20.0 }
