"""Gate-drive bench points"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from eskerpump import design, devices, model, target
from eskerpump.model import ModelError

# Points of the bench's rows, named as the deck names them: VIN in V and load in A
POINTS = {"low": (2.2, 1.5e-3), "high": (2.6, 1.5e-3), "middle": (2.4, 1.0e-3)}
# The deck cannot tell ss from ff, so every corner runs the loop solution of this one
CORNER = "tt"
DECK = Path(__file__).resolve().parents[2] / "benches" / "gdrv.sp"
# How far the deck's numbers may lie from the model's: t_OFF in ns, voltages in V
TOLERANCES = {"t_off": 0.01, "wide": 0.0, "vout": 0.002, "series": 0.002, "parallel": 0.002,
              "droop_s1": 0.002, "droop_s3": 0.002}
SCALES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(.*?)\s*$", re.M)
NUMBER = re.compile(r"([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?)([munp]?)")


@dataclass(frozen=True)
class Start:
    """Timing and analytic steady state of one point, as the deck holds them."""

    t_off_s: float
    wide: bool
    vout_v: float
    series_v: float
    parallel_v: float
    droop_s1_v: float
    droop_s3_v: float

    def parameters(self):
        """Deck parameters of the point, in the deck's units and rounding."""
        return {
            "t_off": round(self.t_off_s * 1e9, 4),
            "wide": 1 if self.wide else 0,
            "vout": round(self.vout_v, 4),
            "series": round(self.series_v, 4),
            "parallel": round(self.parallel_v, 4),
            "droop_s1": round(self.droop_s1_v, 4),
            "droop_s3": round(self.droop_s3_v, 4),
        }


def start(point, tables, vin, load, vout_target, parasitics=None, shapes=None):
    """The loop's t_OFF and segments at one point, with the stage's state as a t_ON begins.

    Phase 1 enters state A and phase 2 state B at that instant, each bootstrap refilled or
    shared as its phase left the state before."""
    parasitics = parasitics or model.read_parasitics()
    shapes = shapes or model.outlines(point)
    terms = model.evaluate(point, tables, vin, load, vout_target, parasitics, shapes).terms
    t_off = terms["t_off_ns"] * 1e-9
    wide = terms["wide_on"] > 0.5
    vout = terms["vout_v"]
    stage = model.Stage(point, tables, vin, load, None, wide)
    output = stage.output(vout, t_off)
    droop = stage.supply(vout).droop
    found = Start(t_off, wide, output.low, output.series, output.parallel, droop["s1"], droop["s3"])
    return checked(found, f"{tables.corner}, VIN {vin:g} V, {load * 1e3:g} mA")


def checked(found, where):
    """A start whose every value is a number, or an error that names the first that is not."""
    for name, value in vars(found).items():
        if not (isinstance(value, bool) or math.isfinite(value)):
            raise ModelError(f"{where}: {name} {value!r} is not a number")
    return found


def starts(point, corner_tables, vout_target):
    """Start of every point of the bench at the corner that the deck runs for all."""
    parasitics = model.read_parasitics()
    shapes = model.outlines(point)
    return {name: start(point, corner_tables[CORNER], vin, load, vout_target, parasitics, shapes)
            for name, (vin, load) in POINTS.items()}


def deck_lines(found):
    """The deck's .param lines of every point."""
    lines = []
    for key in Start.__dataclass_fields__:
        stem = key.removesuffix("_s").removesuffix("_v")
        for name, point_start in found.items():
            value = point_start.parameters()[stem]
            unit = "n" if stem == "t_off" else ""
            lines.append(f".param {stem}_{name} = {value:g}{unit}")
    return lines


def deck_numbers(text, where="deck"):
    """Every .param of a deck that holds a plain number, in SI units; expressions are left out."""
    found = {}
    for name, value in PARAMETER.findall(text):
        if value.startswith("{"):
            continue
        match = NUMBER.fullmatch(value)
        if not match:
            raise ModelError(f"{where}: .param {name} = {value!r} is neither a number nor an expression")
        if name in found:
            raise ModelError(f"{where}: .param {name} is given twice")
        found[name] = float(match.group(1)) * SCALES[match.group(2)]
    return found


def held(text, where="deck"):
    """The numbers that a deck holds for each point, in the units of Start.parameters."""
    numbers = deck_numbers(text, where)
    found = {}
    for name in POINTS:
        values = {}
        for key in TOLERANCES:
            parameter = f"{key}_{name}"
            if parameter not in numbers:
                raise ModelError(f"{where}: no .param {parameter}")
            values[key] = numbers[parameter] * (1e9 if key == "t_off" else 1.0)
        found[name] = values
    return found


def mismatches(deck, model_starts):
    """Each number of the deck that lies further from the model than its tolerance, as text."""
    found = []
    for name, point_start in model_starts.items():
        if name not in deck:
            raise ModelError(f"the deck holds no point {name}")
        expected = point_start.parameters()
        for key, tolerance in TOLERANCES.items():
            difference = deck[name][key] - expected[key]
            if not math.isfinite(difference) or abs(difference) > tolerance:
                found.append(f"{key}_{name}: deck {deck[name][key]:g}, model {expected[key]:g}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m eskerpump.drive_bench",
                                     description="print the gate-drive bench's points as .param lines")
    parser.add_argument("--design", type=Path, default=design.DEFAULT, help="design point file")
    parser.add_argument("--tables", type=Path, default=devices.BUILD, help="device table folder (default build/devices)")
    arguments = parser.parse_args(argv)
    converter_target = target.load(target.DEFAULT)
    point = design.load(arguments.design, converter_target)
    print(f"drive bench: device tables at {CORNER} -> {arguments.tables}", file=sys.stderr, flush=True)
    tables, _, _ = devices.load(point, [CORNER], arguments.tables, workers=2)
    for line in deck_lines(starts(point, tables, converter_target.vout_v)):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
