# Target whose R_eff at t_DEAD no design point can meet

kit = "ihp-sg13g2"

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

# Budgets of the plan that the sizing holds as hard constraints (section "Budgets")
[sizing]
r_dead_max = "20 ohm"  # out of reach of any switch the search may draw
ripple_guard = "45 mV"
control_budget = "0.10 mW"
control_target = "0.05 mW"
