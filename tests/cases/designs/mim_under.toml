# Design point with total MIM area just under the limit
# flying 13.73 pF is 2 units of 67.65 um (9153.045 um2 a phase)
# output 234.71 pF is 28 units of 74.76 um (156493.6128 um2)
# total drawn MIM area 174799.7028 um2, 0.30 um2 under 174800 um2

[switch.s1]
width = "120 um"
length = "0.45 um"
finger_width = "5 um"

[switch.s2]
width = "120 um"
length = "0.45 um"
finger_width = "5 um"

[switch.s3]
width = "120 um"
length = "0.45 um"
finger_width = "5 um"

[switch.s4]
width = "120 um"
length = "0.45 um"
finger_width = "5 um"

[capacitor]
flying = "13.73 pF"
output = "234.71 pF"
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
