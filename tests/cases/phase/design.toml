# Design point of the open-loop record
# The record in extracted.csv was made on the layout of this design point. It stays so
# when the committed design point changes.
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

# The record's bench drives every gate from ideal sources, so the model reads none of these
[drive]
s2 = "VP"
s1_refill = "VP"
s4 = "VDRV"

[bootstrap]
s1 = "3 pF"
s3 = "3 pF"
pump = "10 pF"  # each phase

[control]
t_off_max = "500 ns"
