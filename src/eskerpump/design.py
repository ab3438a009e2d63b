"""Converter design point"""

import math
from dataclasses import dataclass
from pathlib import Path

from eskerpump.target import REPOSITORY, read_toml, shown
from eskerpump.units import number, table

DEFAULT = REPOSITORY / "designs" / "esk_conv.toml"
MIM_DENSITY_PF_PER_UM2 = 1.5e-3
LENGTH_MINIMUM_UM = 0.45
# kit rule MIM.g: at most 5625 um2 per MIM device
UNIT_SIDE_LIMIT_UM = 75.0
SWITCHES = ("s1", "s2", "s3", "s4")
SWITCH_FIELDS = {"width": "um", "length": "um", "finger_width": "um"}
CAPACITOR_FIELDS = {"flying": "pF", "output": "pF", "unit_side_max": "um"}
TIMING_FIELDS = {"t_on": "ns", "t_dead": "ns"}


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Switch:
    width_um: float
    length_um: float
    finger_width_um: float
    fingers: int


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

    @property
    def mim_area_um2(self):
        return 2 * self.flying.area_um2 + self.output.area_um2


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


def load(path, target):
    """Read and check a design point against a target."""
    where = f"design point {shown(path)}"
    data = read_toml(path, DesignError, "design point")

    # check keys
    for key in data:
        if key not in ("switch", "capacitor", "timing"):
            raise DesignError(f"{where}: unknown key {key}")
    if not isinstance(data.get("switch"), dict):
        raise DesignError(f"{where}: missing tables [switch.s1] to [switch.s4]")
    for key in data["switch"]:
        if key not in SWITCHES:
            raise DesignError(f"{where}: unknown key switch.{key}")

    # switches
    switches = {}
    for name in SWITCHES:
        section = f"switch.{name}"
        values = table(data, section, SWITCH_FIELDS, where, DesignError)
        if values["length"] < LENGTH_MINIMUM_UM:
            raise DesignError(
                f"{where}: {section}.length {number(values['length'])} um is below "
                f"the sg13_hv_nmos minimum of {number(LENGTH_MINIMUM_UM)} um"
            )
        fingers = round(values["width"] / values["finger_width"])
        if fingers < 1 or abs(fingers * values["finger_width"] - values["width"]) > 1e-9:
            raise DesignError(
                f"{where}: {section}.width {number(values['width'])} um is not a whole number of "
                f"{section}.finger_width ({number(values['finger_width'])} um)"
            )
        switches[name] = Switch(values["width"], values["length"], values["finger_width"], fingers)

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

    design = Design(switches, flying, output, timing["t_on"], timing["t_dead"], Path(path))
    check_mim(design, target)
    return design
