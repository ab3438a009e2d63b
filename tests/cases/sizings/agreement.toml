# Points of the model's agreement check
# Each runs the power stage's schematic in ngspice at a fixed t_OFF. A point with wide and
# large also runs the sizing with switches that many times wider, and with Cf that many
# times larger, to compare each limit's term alone.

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
t_off = "7.3 ns"
wide = 4
large = 50
gate_charge = true
speed = true

[[point]]
name = "design point ss_cold"
sizing = "design_point.toml"
corner = "ss_cold"
vin = "2.4 V"
load = "1 mA"
t_off = "7.3 ns"
speed = true

[[point]]
name = "design point ss_hot"
sizing = "design_point.toml"
corner = "ss_hot"
vin = "2.4 V"
load = "1 mA"
t_off = "7.3 ns"
speed = true

[[point]]
name = "design point ff_cold"
sizing = "design_point.toml"
corner = "ff_cold"
vin = "2.4 V"
load = "1 mA"
t_off = "7.3 ns"
speed = true

[[point]]
name = "design point ff_hot"
sizing = "design_point.toml"
corner = "ff_hot"
vin = "2.4 V"
load = "1 mA"
t_off = "7.3 ns"
speed = true

[[point]]
name = "design point ff_cold 2.6 V"
sizing = "design_point.toml"
corner = "ff_cold"
vin = "2.6 V"
load = "1.5 mA"
t_off = "8.4 ns"
ripple = true
