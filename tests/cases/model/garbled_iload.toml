# Limits case: the efficiency row's load is garbled
kind = "analog"

[[spec]]
name = "efficiency"
cell = "esk_conv"
figure = "load.efficiency_pct"
min = 55
at = {vdd = 2.4, iload = "1x"}
