"""Converter target"""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from eskerpump.units import number, table

REPOSITORY = Path(__file__).resolve().parents[2]
DEFAULT = REPOSITORY / "targets" / "default.toml"
KITS = ("ihp-sg13g2",)

FIELDS = {
    "input": {
        "nominal": ("vin_nominal_v", "V"),
        "minimum": ("vin_minimum_v", "V"),
        "maximum": ("vin_maximum_v", "V"),
    },
    "output": {
        "voltage": ("vout_v", "V"),
        "load_minimum": ("load_minimum_ma", "mA"),
        "load_maximum": ("load_maximum_ma", "mA"),
    },
    "limits": {
        "area": ("area_max_um2", "um2"),
        "mim_area": ("mim_area_max_um2", "um2"),
    },
    "sizing": {
        "r_dead_max": ("r_dead_max_ohm", "ohm"),
        "ripple_guard": ("ripple_guard_mv", "mV"),
        "control_budget": ("control_budget_mw", "mW"),
        "control_target": ("control_target_mw", "mW"),
    },
}


class TargetError(ValueError):
    pass


@dataclass(frozen=True)
class Target:
    kit: str
    vin_nominal_v: float
    vin_minimum_v: float
    vin_maximum_v: float
    vout_v: float
    load_minimum_ma: float
    load_maximum_ma: float
    area_max_um2: float
    mim_area_max_um2: float
    r_dead_max_ohm: float
    ripple_guard_mv: float
    control_budget_mw: float
    control_target_mw: float
    path: Path


def shown(path):
    """Return a path relative to the repository where it lies inside it."""
    path = Path(path)
    try:
        return path.resolve().relative_to(REPOSITORY).as_posix()
    except ValueError:
        return str(path)


def read_toml(path, error, what):
    """Read a TOML file, raising error with a message that names the file."""
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise error(f"{what} {shown(path)}: file not found") from None
    except tomllib.TOMLDecodeError as exception:
        raise error(f"{what} {shown(path)}: not valid TOML ({exception})") from None
    except OSError as exception:
        raise error(f"{what} {shown(path)}: cannot be read ({exception.strerror})") from None


def check_kit(kit, where):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TargetError(f"{where}: kit {kit} is not available because PDK_ROOT is not set")
    if kit not in KITS or not (Path(root) / kit).is_dir():
        raise TargetError(
            f"{where}: kit {kit} is not available (supported kits {', '.join(KITS)}, "
            f"looked in PDK_ROOT={root})"
        )


def load(path=DEFAULT):
    """Read and check a target file."""
    where = f"target {shown(path)}"
    data = read_toml(path, TargetError, "target")
    values = {}

    # check keys
    for key in data:
        if key != "kit" and key not in FIELDS:
            raise TargetError(f"{where}: unknown key {key}")
    if "kit" not in data:
        raise TargetError(f"{where}: missing key kit (the kit's name, such as \"{KITS[0]}\")")
    if not isinstance(data["kit"], str):
        raise TargetError(f"{where}: kit must be a name such as \"{KITS[0]}\", read {data['kit']!r}")
    for section, fields in FIELDS.items():
        read = table(data, section, {key: unit for key, (_, unit) in fields.items()}, where, TargetError)
        for key, (field, _) in fields.items():
            values[field] = read[key]

    check_kit(data["kit"], where)
    target = Target(kit=data["kit"], path=Path(path), **values)

    # check ranges
    if not target.vin_minimum_v <= target.vin_nominal_v <= target.vin_maximum_v:
        raise TargetError(
            f"{where}: input.nominal ({number(target.vin_nominal_v)} V) must lie between "
            f"input.minimum ({number(target.vin_minimum_v)} V) and input.maximum ({number(target.vin_maximum_v)} V)"
        )
    if target.load_minimum_ma > target.load_maximum_ma:
        raise TargetError(
            f"{where}: output.load_minimum ({number(target.load_minimum_ma)} mA) is above "
            f"output.load_maximum ({number(target.load_maximum_ma)} mA)"
        )
    if target.vout_v >= target.vin_minimum_v / 2:
        raise TargetError(
            f"{where}: output.voltage ({number(target.vout_v)} V) must be below half of "
            f"input.minimum ({number(target.vin_minimum_v / 2)} V) for a 2:1 converter"
        )
    if target.mim_area_max_um2 > target.area_max_um2:
        raise TargetError(
            f"{where}: limits.mim_area ({number(target.mim_area_max_um2)} um2) is above "
            f"limits.area ({number(target.area_max_um2)} um2)"
        )
    return target
