# Design point of esk_conv as eskerpump size wrote it before the hv drivers' least supply, S2 on VIN and S4 on VDRV.
# Copied here as a fixed case for the driver tests.

[switch.s1]
width = "60 um"
wide = "60 um"
length = "0.45 um"
finger_width = "20 um"

[switch.s2]
width = "80 um"
wide = "80 um"
length = "0.45 um"
finger_width = "20 um"

[switch.s3]
width = "40 um"
wide = "60 um"
length = "0.45 um"
finger_width = "20 um"

[switch.s4]
width = "100 um"
wide = "220 um"
length = "0.45 um"
finger_width = "20 um"

[capacitor]
flying = "16.4 pF"  # each phase
output = "229.3 pF"
unit_side_max = "75 um"

[timing]
t_on = "3.96 ns"
t_dead = "0.47 ns"

[drive]
s2 = "VIN"
s1_refill = "VQ"
s4 = "VDRV"

[bootstrap]
s1 = "0.7 pF"
s3 = "3.6 pF"

[control]
t_off_max = "273 ns"
wide_leave = "3.34 ns"

[driver.s1]
nmos_width = ["0.3 um", "1.45 um"]
nmos_fingers = [1, 1]
pmos_width = ["0.5 um", "2.9 um"]
pmos_fingers = [1, 1]
length = "0.45 um"

[driver.s1w]
nmos_width = ["0.3 um", "1.45 um"]
nmos_fingers = [1, 1]
pmos_width = ["0.5 um", "2.9 um"]
pmos_fingers = [1, 1]
length = "0.45 um"

[driver.s2]
nmos_width = ["0.3 um", "1.85 um"]
nmos_fingers = [1, 1]
pmos_width = ["0.6 um", "3.75 um"]
pmos_fingers = [1, 1]
length = "0.45 um"

[driver.s2w]
nmos_width = ["0.3 um", "1.85 um"]
nmos_fingers = [1, 1]
pmos_width = ["0.6 um", "3.75 um"]
pmos_fingers = [1, 1]
length = "0.45 um"

[driver.s3]
nmos_width = ["0.3 um", "1 um"]
nmos_fingers = [1, 1]
pmos_width = ["0.35 um", "1.95 um"]
pmos_fingers = [1, 1]
length = "0.45 um"

[driver.s3w]
nmos_width = ["0.3 um", "1.45 um"]
nmos_fingers = [1, 1]
pmos_width = ["0.5 um", "2.95 um"]
pmos_fingers = [1, 1]
length = "0.45 um"

[driver.s4]
nmos_width = ["0.4 um", "2.4 um"]
nmos_fingers = [1, 1]
pmos_width = ["0.8 um", "4.75 um"]
pmos_fingers = [1, 1]
length = "0.13 um"

[driver.s4w]
nmos_width = ["0.85 um", "5.2 um"]
nmos_fingers = [1, 2]
pmos_width = ["1.75 um", "10.5 um"]
pmos_fingers = [1, 3]
length = "0.13 um"

[refill.s1]
width = "4.85 um"
fingers = 1
length = "0.4 um"
inverter_nmos_width = "0.3 um"
inverter_nmos_fingers = 1
inverter_pmos_width = "0.45 um"
inverter_pmos_fingers = 1
inverter_length = "0.45 um"

[refill.s3]
width = "24.9 um"
fingers = 3
length = "0.4 um"
inverter_nmos_width = "0.3 um"
inverter_nmos_fingers = 1
inverter_pmos_width = "2.4 um"
inverter_pmos_fingers = 1
inverter_length = "0.45 um"

[bootstrap_units]
s1 = 2
s3 = 8
