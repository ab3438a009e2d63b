# Design point on VQ
# The hand-set switches of the first design point with S2 and S1's refill on VQ, for the agreement
# tests of the floating rail.

[switch.s1]
width = "120 um"
length = "0.45 um"
finger_width = "20 um"

[switch.s2]
width = "120 um"
length = "0.45 um"
finger_width = "20 um"

[switch.s3]
width = "120 um"
length = "0.45 um"
finger_width = "20 um"

[switch.s4]
width = "120 um"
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
