"""Quantity strings"""

import re
from decimal import Decimal

EXPONENTS = (
    {"mV": -3, "V": 0},
    {"nA": -9, "uA": -6, "mA": -3, "A": 0},
    {"ps": -12, "ns": -9, "us": -6},
    {"fF": -15, "pF": -12, "nF": -9},
    {"nm": -9, "um": -6, "mm": -3},
    {"um2": -12, "mm2": -6},
    {"mohm": -3, "ohm": 0, "kohm": 3},
    {"nW": -9, "uW": -6, "mW": -3, "W": 0},
)

PATTERN = re.compile(
    r"^\s*(?P<number>[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?)\s*(?P<unit>[A-Za-z][A-Za-z0-9]*)\s*$"
)


class UnitError(ValueError):
    pass


def dimension(unit):
    for exponents in EXPONENTS:
        if unit in exponents:
            return exponents
    raise ValueError(f"unknown unit {unit!r}")


def quantity(text, unit, key):
    """Return the value of a quantity string in the given unit."""
    exponents = dimension(unit)
    match = PATTERN.match(text) if isinstance(text, str) else None
    if match is None or match.group("unit") not in exponents:
        shown = f'"{text}"' if isinstance(text, str) else repr(text)
        accepted = ", ".join(exponents)
        raise UnitError(f'{key}: read {shown}, expected a quantity in {unit} (one of {accepted}), such as "1 {unit}"')
    # Scale in decimal so that "450 nm" reads as exactly 0.45 um
    shift = exponents[match.group("unit")] - exponents[unit]
    return float(Decimal(match.group("number")).scaleb(shift))


def number(value):
    """Format a number for a message, to at most four decimals and without float noise."""
    return f"{value:.4f}".rstrip("0").rstrip(".")


def table(data, section, units, where, error):
    """Quantities of one dotted table, each in its unit and above zero; error is the exception to raise."""
    found = data
    for part in section.split("."):
        found = found.get(part) if isinstance(found, dict) else None
    if not isinstance(found, dict):
        raise error(f"{where}: missing table [{section}] with keys {', '.join(units)}")
    for key in found:
        if key not in units:
            raise error(f"{where}: unknown key {section}.{key}")
    values = {}
    for key, unit in units.items():
        dotted = f"{section}.{key}"
        if key not in found:
            raise error(f"{where}: missing key {dotted} (a quantity in {unit})")
        try:
            values[key] = quantity(found[key], unit, dotted)
        except UnitError as exception:
            raise error(f"{where}: {exception}") from None
        if values[key] <= 0:
            raise error(f"{where}: {dotted} must be above 0 {unit}, read \"{found[key]}\"")
    return values
