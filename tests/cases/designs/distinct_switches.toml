# Design point with a different size for every switch

[switch.s1]
width = "120 um"
length = "0.45 um"
finger_width = "5 um"

[switch.s2]
width = "100 um"
length = "0.5 um"
finger_width = "4 um"

[switch.s3]
width = "90 um"
length = "600 nm"
finger_width = "4.5 um"

[switch.s4]
width = "80 um"
length = "0.45 um"
finger_width = "10 um"

[capacitor]
flying = "12.5 pF"
output = "210 pF"
unit_side_max = "70 um"

[timing]
t_on = "3.5 ns"
t_dead = "500 ps"

[drive]
s2 = "VQ"
s1_refill = "VQ"
s4 = "VDRV"

[bootstrap]
s1 = "3 pF"
s3 = "9 pF"

[control]
t_off_max = "500 ns"
