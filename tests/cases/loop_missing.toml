[ringamp]
mp1 = { w = 13.5, l = 0.25 }
