"""Gate-drive bench points"""

import argparse
import math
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
    for name, value in vars(found).items():
        if not (isinstance(value, bool) or math.isfinite(value)):
            raise ModelError(f"{tables.corner}, VIN {vin:g} V, {load * 1e3:g} mA: {name} {value!r} is not a number")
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
