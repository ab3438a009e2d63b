# Target naming a kit that is not installed

kit = "nokit"

[input]
nominal = "2.4 V"
minimum = "2.2 V"
maximum = "2.6 V"

[output]
voltage = "1.0 V"
load_minimum = "0.1 mA"
load_maximum = "1.5 mA"

[limits]
area = "400000 um2"
mim_area = "174800 um2"
