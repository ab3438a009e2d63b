# Sizing that the model once could not solve
# Long, wide switches on a small Cf, switched fast, so that their gate charge is a large part of the load.

[switch.s1]
width = "200 um"
length = "0.6 um"
finger_width = "20 um"

[switch.s2]
width = "200 um"
length = "0.6 um"
finger_width = "20 um"

[switch.s3]
width = "200 um"
length = "0.6 um"
finger_width = "20 um"

[switch.s4]
width = "200 um"
length = "0.6 um"
finger_width = "20 um"

[capacitor]
flying = "10 pF"  # each phase
output = "150 pF"
unit_side_max = "75 um"

[timing]
t_on = "2 ns"
t_dead = "0.4 ns"

[drive]
s2 = "VP"
s1_refill = "VP"
s4 = "VDRV"

[bootstrap]
s1 = "7 pF"
s3 = "7 pF"
pump = "23 pF"  # each phase

[control]
t_off_max = "500 ns"
