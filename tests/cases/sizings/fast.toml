# Sizing dominated by the fast limit
# One-finger switches with a flying capacitor that moves little in t_ON.

[switch.s1]
width = "20 um"
length = "0.45 um"
finger_width = "20 um"

[switch.s2]
width = "20 um"
length = "0.45 um"
finger_width = "20 um"

[switch.s3]
width = "20 um"
length = "0.45 um"
finger_width = "20 um"

[switch.s4]
width = "20 um"
length = "0.45 um"
finger_width = "20 um"

[capacitor]
flying = "30 pF"  # each phase
output = "200 pF"
unit_side_max = "75 um"

[timing]
t_on = "3 ns"
t_dead = "0.4 ns"
