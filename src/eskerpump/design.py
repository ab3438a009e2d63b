"""Converter design point"""

import math
from dataclasses import dataclass
from pathlib import Path

from eskerpump.target import REPOSITORY, read_toml, shown
from eskerpump.units import UnitError, number, quantity, table

DEFAULT = REPOSITORY / "designs" / "esk_conv.toml"
MIM_DENSITY_PF_PER_UM2 = 1.5e-3
LENGTH_MINIMUM_UM = 0.45
# kit rule MIM.g: at most 5625 um2 per MIM device
UNIT_SIDE_LIMIT_UM = 75.0
SWITCHES = ("s1", "s2", "s3", "s4")
SWITCH_FIELDS = {"width": "um", "length": "um", "finger_width": "um"}
CAPACITOR_FIELDS = {"flying": "pF", "output": "pF", "unit_side_max": "um"}
TIMING_FIELDS = {"t_on": "ns", "t_dead": "ns"}
# Rails that each choice of the plan's table in section "Gate drive" may take
RAILS = {"s2": ("VIN", "VP", "VQ"), "s1_refill": ("VP", "VQ"), "s4": ("VDRV", "VIN")}
BOOTSTRAP_FIELDS = {"s1": "pF", "s3": "pF"}
TABLES = ("switch", "capacitor", "timing", "drive", "bootstrap", "control", "driver", "refill", "bootstrap_units")
DRIVE_TABLES = ("driver", "refill", "bootstrap_units")
CHAINS = ("s1", "s1w", "s2", "s2w", "s3", "s3w", "s4", "s4w")
REFILLS = ("s1", "s3")
STAGE_FIELDS = ("nmos_width", "nmos_fingers", "pmos_width", "pmos_fingers")
REFILL_FIELDS = ("width", "fingers", "length", "inverter_nmos_width", "inverter_nmos_fingers",
                 "inverter_pmos_width", "inverter_pmos_fingers", "inverter_length")


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Switch:
    """A power switch, its narrow segment and, where it has one, the wide segment added on the floor."""

    width_um: float
    length_um: float
    finger_width_um: float
    fingers: int
    wide_width_um: float = 0.0
    wide_fingers: int = 0

    @property
    def segmented(self):
        return self.wide_fingers > 0

    @property
    def wide_segment(self):
        """The wide segment as a switch of its own, or None."""
        if not self.segmented:
            return None
        return Switch(self.wide_width_um, self.length_um, self.finger_width_um, self.wide_fingers)


@dataclass(frozen=True)
class Inverter:
    nmos_width_um: float
    nmos_fingers: int
    pmos_width_um: float
    pmos_fingers: int
    length_um: float


@dataclass(frozen=True)
class Chain:
    """Buffer chain of one switch segment, stages from input to output."""

    domain: str
    hv: bool
    stages: list


@dataclass(frozen=True)
class RefillSwitch:
    width_um: float
    fingers: int
    length_um: float


@dataclass(frozen=True)
class Refill:
    """hv PMOS that refills a bootstrap, and the inverter that drives its gate."""

    switch: RefillSwitch
    inverter: Inverter


@dataclass(frozen=True)
class CapBank:
    name: str
    capacitance_pf_requested: float
    units: int
    side_um: float

    @property
    def area_um2(self):
        return self.units * self.side_um**2

    @property
    def capacitance_pf(self):
        return self.area_um2 * MIM_DENSITY_PF_PER_UM2


@dataclass(frozen=True)
class Design:
    switches: dict
    flying: CapBank
    output: CapBank
    t_on_ns: float
    t_dead_ns: float
    path: Path
    rails: dict
    bootstraps_pf: dict
    t_off_max_ns: float
    wide_leave_ns: float
    drivers: dict = None
    refills: dict = None
    bootstrap_units: dict = None

    @property
    def driven(self):
        return self.drivers is not None

    @property
    def mim_area_um2(self):
        return 2 * self.flying.area_um2 + self.output.area_um2

    @property
    def segmented(self):
        return any(switch.segmented for switch in self.switches.values())

    @property
    def pumped(self):
        return "VP" in (self.rails["s2"], self.rails["s1_refill"])


def capbank(name, capacitance_pf, side_max_um):
    """Return the bank of equal square cap_cmim units that holds a capacitance."""
    area_needed = capacitance_pf / MIM_DENSITY_PF_PER_UM2
    # Take a hair off the ratio so that an exact fit does not round up to an extra unit
    units = math.ceil(area_needed / side_max_um**2 - 1e-9)
    side = round(math.sqrt(area_needed / units), 2)
    if side > side_max_um:
        raise DesignError(
            f"capacitor.{name}: unit side {side:.2f} um after rounding exceeds "
            f"capacitor.unit_side_max ({number(side_max_um)} um)"
        )
    return CapBank(name, capacitance_pf, units, side)


def check_mim(design, target):
    """Refuse a design point whose total MIM area exceeds the target's limit."""
    area = design.mim_area_um2
    if area > target.mim_area_max_um2:
        # Print more digits where one decimal would round down onto the limit
        text = f"{area:.1f}" if round(area, 1) > target.mim_area_max_um2 else number(area)
        raise DesignError(
            f"design point {shown(design.path)}: total MIM area {text} um2 "
            f"exceeds the limit of {number(target.mim_area_max_um2)} um2"
        )


def quantity_of(found, dotted, unit, where):
    """One quantity above zero, in its unit."""
    try:
        value = quantity(found, unit, dotted)
    except UnitError as exception:
        raise DesignError(f"{where}: {exception}") from None
    if value <= 0:
        raise DesignError(f"{where}: {dotted} must be above 0 {unit}, read \"{found}\"")
    return value


def whole_fingers(width, finger_width, dotted, section, where):
    fingers = round(width / finger_width)
    if fingers < 1 or abs(fingers * finger_width - width) > 1e-9:
        raise DesignError(
            f"{where}: {dotted} {number(width)} um is not a whole number of "
            f"{section}.finger_width ({number(finger_width)} um)"
        )
    return fingers


def read_switch(data, name, where):
    section = f"switch.{name}"
    found = data["switch"].get(name)
    wide_text = found.pop("wide", None) if isinstance(found, dict) else None
    values = table(data, section, SWITCH_FIELDS, where, DesignError)
    if values["length"] < LENGTH_MINIMUM_UM:
        raise DesignError(
            f"{where}: {section}.length {number(values['length'])} um is below "
            f"the sg13_hv_nmos minimum of {number(LENGTH_MINIMUM_UM)} um"
        )
    fingers = whole_fingers(values["width"], values["finger_width"], f"{section}.width", section, where)
    wide, wide_fingers = 0.0, 0
    if wide_text is not None:
        wide = quantity_of(wide_text, f"{section}.wide", "um", where)
        wide_fingers = whole_fingers(wide, values["finger_width"], f"{section}.wide", section, where)
    return Switch(values["width"], values["length"], values["finger_width"], fingers, wide, wide_fingers)


def read_rails(data, where):
    found = data.get("drive")
    if not isinstance(found, dict):
        raise DesignError(f"{where}: missing table [drive] with keys {', '.join(RAILS)}")
    for key in found:
        if key not in RAILS:
            raise DesignError(f"{where}: unknown key drive.{key}")
    rails = {}
    for key, choices in RAILS.items():
        if key not in found:
            raise DesignError(f"{where}: missing key drive.{key} (one of {', '.join(choices)})")
        if found[key] not in choices:
            raise DesignError(f"{where}: drive.{key} reads {found[key]!r}, expected one of {', '.join(choices)}")
        rails[key] = found[key]
    return rails


def read_bootstraps(data, rails, where):
    pumped = "VP" in (rails["s2"], rails["s1_refill"])
    fields = dict(BOOTSTRAP_FIELDS, **({"pump": "pF"} if pumped else {}))
    found = data.get("bootstrap")
    if isinstance(found, dict) and "pump" in found and not pumped:
        raise DesignError(f"{where}: bootstrap.pump is given but no rail is VP, the only pumped rail")
    return table(data, "bootstrap", fields, where, DesignError)


def read_control(data, segmented, t_dead, where):
    found = data.get("control", {})
    if not isinstance(found, dict):
        raise DesignError(f"{where}: control is not a table")
    fields = {"t_off_max": "ns", **({"wide_leave": "ns"} if segmented else {})}
    for key in found:
        if key not in fields:
            reason = " (only a design with wide segments has one)" if key == "wide_leave" else ""
            raise DesignError(f"{where}: unknown key control.{key}{reason}")
    for key, unit in fields.items():
        if key not in found:
            raise DesignError(f"{where}: missing key control.{key} (a quantity in {unit})")
    t_off_max = quantity_of(found["t_off_max"], "control.t_off_max", "ns", where)
    if t_off_max <= t_dead:
        raise DesignError(f"{where}: control.t_off_max {number(t_off_max)} ns must exceed timing.t_dead "
                          f"({number(t_dead)} ns)")
    leave = 0.0
    if segmented:
        leave = quantity_of(found["wide_leave"], "control.wide_leave", "ns", where)
        if not t_dead < leave < t_off_max:
            raise DesignError(f"{where}: control.wide_leave {number(leave)} ns must lie between timing.t_dead "
                              f"and control.t_off_max")
    return t_off_max, leave


def chain_domain(name):
    return name.rstrip("w")


def hv_domain(name, rails):
    """Whether a domain's devices are hv, which every domain but an S4 on VDRV needs."""
    return not (name == "s4" and rails["s4"] == "VDRV")


def whole_number(found, dotted, where):
    if isinstance(found, bool) or not isinstance(found, int) or found < 1:
        raise DesignError(f"{where}: {dotted} reads {found!r}, expected a whole number above 0")
    return found


def read_inverter(found, prefix, length, dotted, where, index=None):
    def value(key, unit=None):
        item = found[f"{prefix}{key}"]
        name = f"{dotted}.{prefix}{key}"
        if index is not None:
            item, name = item[index], f"{name}[{index}]"
        return quantity_of(item, name, unit, where) if unit else whole_number(item, name, where)

    return Inverter(value("nmos_width", "um"), value("nmos_fingers"), value("pmos_width", "um"),
                    value("pmos_fingers"), length)


def read_chain(data, name, rails, where):
    dotted = f"driver.{name}"
    found = data["driver"].get(name)
    if not isinstance(found, dict):
        raise DesignError(f"{where}: missing table [{dotted}] with keys {', '.join(STAGE_FIELDS)}, length "
                          f"(run eskerpump size)")
    exact_keys(found, STAGE_FIELDS + ("length",), dotted, where)
    length = quantity_of(found["length"], f"{dotted}.length", "um", where)
    counts = set()
    for key in STAGE_FIELDS:
        if not isinstance(found[key], list) or not found[key]:
            raise DesignError(f"{where}: {dotted}.{key} reads {found[key]!r}, expected a list of one value per stage")
        counts.add(len(found[key]))
    if len(counts) != 1:
        raise DesignError(f"{where}: the lists of {dotted} differ in length, expected one value per stage in each")
    stages = [read_inverter(found, "", length, dotted, where, index) for index in range(counts.pop())]
    if len(stages) % 2:
        raise DesignError(f"{where}: {dotted} has {len(stages)} stages, expected an even count for a "
                          f"non-inverting chain")
    return Chain(chain_domain(name), hv_domain(chain_domain(name), rails), stages)


def exact_keys(found, keys, dotted, where):
    """Refuse a table with a key that is unknown or missing."""
    for key in found:
        if key not in keys:
            raise DesignError(f"{where}: unknown key {dotted}.{key}")
    for key in keys:
        if key not in found:
            raise DesignError(f"{where}: missing key {dotted}.{key}")


def read_refill(data, name, where):
    dotted = f"refill.{name}"
    found = data["refill"].get(name)
    if not isinstance(found, dict):
        raise DesignError(f"{where}: missing table [{dotted}] with keys {', '.join(REFILL_FIELDS)} "
                          f"(run eskerpump size)")
    exact_keys(found, REFILL_FIELDS, dotted, where)
    switch = RefillSwitch(quantity_of(found["width"], f"{dotted}.width", "um", where),
                          whole_number(found["fingers"], f"{dotted}.fingers", where),
                          quantity_of(found["length"], f"{dotted}.length", "um", where))
    length = quantity_of(found["inverter_length"], f"{dotted}.inverter_length", "um", where)
    return Refill(switch, read_inverter(found, "inverter_", length, dotted, where))


def read_drive_tables(data, segmented_switches, rails, where):
    """Buffer chains, refill switches and bootstrap unit counts, or None for a point sized before them."""
    given = [key for key in DRIVE_TABLES if key in data]
    if not given:
        return None, None, None
    for key in DRIVE_TABLES:
        if not isinstance(data.get(key), dict):
            raise DesignError(f"{where}: missing table [{key}], which [{given[0]}] needs (run eskerpump size)")
    names = [name for name in CHAINS if not name.endswith("w") or chain_domain(name) in segmented_switches]
    for key in data["driver"]:
        if key not in names:
            raise DesignError(f"{where}: unknown key driver.{key}")
    drivers = {name: read_chain(data, name, rails, where) for name in names}
    for key in data["refill"]:
        if key not in REFILLS:
            raise DesignError(f"{where}: unknown key refill.{key}")
    refills = {name: read_refill(data, name, where) for name in REFILLS}
    units = {}
    for key in data["bootstrap_units"]:
        if key not in REFILLS:
            raise DesignError(f"{where}: unknown key bootstrap_units.{key}")
    for key in REFILLS:
        if key not in data["bootstrap_units"]:
            raise DesignError(f"{where}: missing key bootstrap_units.{key} (a whole number of units)")
        units[key] = whole_number(data["bootstrap_units"][key], f"bootstrap_units.{key}", where)
    return drivers, refills, units


def load(path, target):
    """Read and check a design point against a target."""
    where = f"design point {shown(path)}"
    data = read_toml(path, DesignError, "design point")

    # check keys
    for key in data:
        if key not in TABLES:
            raise DesignError(f"{where}: unknown key {key}")
    if not isinstance(data.get("switch"), dict):
        raise DesignError(f"{where}: missing tables [switch.s1] to [switch.s4]")
    for key in data["switch"]:
        if key not in SWITCHES:
            raise DesignError(f"{where}: unknown key switch.{key}")

    # switches and drive
    switches = {name: read_switch(data, name, where) for name in SWITCHES}
    rails = read_rails(data, where)
    bootstraps = read_bootstraps(data, rails, where)

    # capacitors and timing
    capacitor = table(data, "capacitor", CAPACITOR_FIELDS, where, DesignError)
    timing = table(data, "timing", TIMING_FIELDS, where, DesignError)
    if capacitor["unit_side_max"] > UNIT_SIDE_LIMIT_UM:
        raise DesignError(
            f"{where}: capacitor.unit_side_max {number(capacitor['unit_side_max'])} um exceeds "
            f"the kit's {number(UNIT_SIDE_LIMIT_UM)} um"
        )
    try:
        flying = capbank("flying", capacitor["flying"], capacitor["unit_side_max"])
        output = capbank("output", capacitor["output"], capacitor["unit_side_max"])
    except DesignError as exception:
        raise DesignError(f"{where}: {exception}") from None

    segmented = any(switch.segmented for switch in switches.values())
    t_off_max, leave = read_control(data, segmented, timing["t_dead"], where)
    segmented_switches = [name for name, switch in switches.items() if switch.segmented]
    drivers, refills, units = read_drive_tables(data, segmented_switches, rails, where)
    design = Design(switches, flying, output, timing["t_on"], timing["t_dead"], Path(path), rails, bootstraps,
                    t_off_max, leave, drivers, refills, units)
    check_mim(design, target)
    return design
