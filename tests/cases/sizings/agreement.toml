# Points of the model's agreement check
# Each runs the power stage's schematic in ngspice at a fixed t_OFF. A point with wide and
# large also runs the sizing with switches that many times wider, and with Cf that many
# times larger, to compare each limit's term alone. A point with returned also runs the
# sizing with every rail held against ground, to compare the gate current returned into
# VOUT. A t_off of "t_dead" takes the sizing's own.
# The design point's t_OFF values are where `make model` puts the loop (efficiency at 1 mA, ripple at
# 2.6 V, 1.5 mA); the floor points run both segments at t_DEAD.

[[point]]
name = "slow"
sizing = "slow.toml"
corner = "tt"
vin = "2.4 V"
load = "1 mA"
t_off = "1 ns"
wide = 1
large = 50

[[point]]
name = "fast"
sizing = "fast.toml"
corner = "tt"
vin = "2.4 V"
load = "1 mA"
t_off = "1 ns"
wide = 20
large = 10

[[point]]
name = "design point"
sizing = "design_point.toml"
corner = "tt"
vin = "2.4 V"
load = "1 mA"
t_off = "6.59 ns"
wide = 4
large = 50
gate_charge = true
speed = true
returned = true

[[point]]
name = "design point ff_cold"
sizing = "design_point.toml"
corner = "ff_cold"
vin = "2.4 V"
load = "1 mA"
t_off = "8.46 ns"
speed = true

[[point]]
name = "design point ss_hot"
sizing = "design_point.toml"
corner = "ss_hot"
vin = "2.4 V"
load = "1 mA"
t_off = "4.22 ns"
speed = true

[[point]]
name = "design point tt 2.6 V"
sizing = "design_point.toml"
corner = "tt"
vin = "2.6 V"
load = "1.5 mA"
t_off = "6.9 ns"
ripple = true

[[point]]
name = "design point ss_cold 2.6 V"
sizing = "design_point.toml"
corner = "ss_cold"
vin = "2.6 V"
load = "1.5 mA"
t_off = "6.51 ns"
ripple = true

[[point]]
name = "design point ss_hot 2.6 V"
sizing = "design_point.toml"
corner = "ss_hot"
vin = "2.6 V"
load = "1.5 mA"
t_off = "4.65 ns"
ripple = true

[[point]]
name = "design point ff_cold 2.6 V"
sizing = "design_point.toml"
corner = "ff_cold"
vin = "2.6 V"
load = "1.5 mA"
t_off = "8.65 ns"
ripple = true

[[point]]
name = "design point ff_hot 2.6 V"
sizing = "design_point.toml"
corner = "ff_hot"
vin = "2.6 V"
load = "1.5 mA"
t_off = "6.36 ns"
ripple = true

[[point]]
name = "design point ss_cold floor"
sizing = "design_point.toml"
corner = "ss_cold"
vin = "2.2 V"
load = "1.5 mA"
t_off = "t_dead"
vout = true

[[point]]
name = "design point ss_hot floor"
sizing = "design_point.toml"
corner = "ss_hot"
vin = "2.2 V"
load = "1.5 mA"
t_off = "t_dead"
vout = true

[[point]]
name = "narrow ss_hot"
sizing = "narrow.toml"
corner = "ss_hot"
vin = "2.4 V"
load = "1 mA"
t_off = "4 ns"
gate_charge = true
returned = true

[[point]]
name = "narrow ss_hot floor"
sizing = "narrow.toml"
corner = "ss_hot"
vin = "2.2 V"
load = "1.5 mA"
t_off = "t_dead"
vout = true
gate_charge = true

# S3 wider than S2, so that their charges into VOUT at turn-off do not cancel

[[point]]
name = "unequal ff_cold"
sizing = "unequal.toml"
corner = "ff_cold"
vin = "2.2 V"
load = "1.5 mA"
t_off = "1.5 ns"
ripple = true

# A sizing whose gate charge returned into VOUT, in its wide run, exceeds the load

[[point]]
name = "unsolvable"
sizing = "unsolvable.toml"
corner = "ss_cold"
vin = "2.2 V"
load = "1.5 mA"
t_off = "0.8 ns"
wide = 3
large = 30
gate_charge = true

[[point]]
name = "design point with drivers"
sizing = "design_point.toml"
corner = "tt"
vin = "2.4 V"
load = "1 mA"
t_off = "6.59 ns"
drivers = true

[[point]]
name = "design point with drivers ss_hot"
sizing = "design_point.toml"
corner = "ss_hot"
vin = "2.4 V"
load = "1 mA"
t_off = "4.22 ns"
drivers = true
