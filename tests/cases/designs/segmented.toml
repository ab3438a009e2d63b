# Design point with a wide segment on every switch

[switch.s1]
width = "40 um"
wide = "80 um"
length = "0.45 um"
finger_width = "20 um"

[switch.s2]
width = "40 um"
wide = "120 um"
length = "0.45 um"
finger_width = "20 um"

[switch.s3]
width = "40 um"
wide = "100 um"
length = "0.45 um"
finger_width = "20 um"

[switch.s4]
width = "40 um"
wide = "80 um"
length = "0.45 um"
finger_width = "20 um"

[capacitor]
flying = "13 pF"  # each phase
output = "200 pF"
unit_side_max = "75 um"

[timing]
t_on = "3 ns"
t_dead = "0.4 ns"

[drive]
s2 = "VQ"
s1_refill = "VQ"
s4 = "VDRV"

[bootstrap]
s1 = "3 pF"
s3 = "9 pF"

[control]
t_off_max = "500 ns"
wide_leave = "2 ns"
