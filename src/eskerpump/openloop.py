"""Open-loop bench records"""

import csv
import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

KEYS = ("corner", "vdd", "drive")
FIGURES = (
    "reff_dead_ohm",
    "reff_ohm",
    "vout_v",
    "ripple_mv",
    "cb_min_v",
    "ct_max_v",
    "vout_long_v",
    "ripple_long_mv",
)
COLUMNS = KEYS + FIGURES
# The bench before the plan's drive printed the same figure as reff_full_ohm and took
# s1_boost 0 and 1, which are drive 0 and 1 now, and printed no node excursions.
EARLIER_NAMES = {"s1_boost": "drive", "reff_full_ohm": "reff_dead_ohm"}
EARLIER_COLUMNS = tuple(name for name in COLUMNS if name not in ("cb_min_v", "ct_max_v"))
DRIVES = (0, 1, 2)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TOLERANCE = 0.15
# Figures of the record that the model predicts, with the t_OFF of the bench's run and the model's term
PREDICTED = (
    ("reff_dead_ohm", "dead", "r_eff_ohm"),
    ("reff_ohm", "long", "r_eff_ohm"),
    ("ripple_mv", "dead", "ripple_mv"),
    ("ripple_long_mv", "long", "ripple_mv"),
)
# The bench's drive before the plan's: VIN - 1.0 V, and S1 boosted to VIN + 0.2 V
EARLIER_DRIVE_DROP_V = 1.0
S1_BOOST_V = 0.2


class RecordError(ValueError):
    pass


class MissError(AssertionError):
    pass


def _run(folder):
    """Corner, parameters and printed figures of one run folder that signoff sim left."""
    deck = (folder / "run.sp").read_text().splitlines() if (folder / "run.sp").is_file() else []
    log = (folder / "run.log").read_text().splitlines() if (folder / "run.log").is_file() else []
    if not deck or not log:
        raise RecordError(f"{folder}: no run.sp or run.log")
    corner = next((name for name in CORNERS if folder.name.startswith(name + "_")), None)
    if corner is None:
        raise RecordError(f"{folder}: the folder's name begins with no corner of {', '.join(CORNERS)}")
    parameters = dict(re.findall(r"^\.param (\w+)=(\S+)$", "\n".join(deck), re.M))
    failed = [line.strip() for line in log if re.search(r"aborted|Timestep too small|^\s*Error", line)]
    if failed:
        raise RecordError(f"{folder}: ngspice failed: {failed[0]}")
    figures = {}
    for line in log:
        found = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if found and found.group(1) in FIGURES:
            if found.group(1) in figures:
                raise RecordError(f"{folder}: {found.group(1)} is printed twice")
            figures[found.group(1)] = found.group(2)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RecordError(f"{folder}: run.log prints no {', '.join(missing)}")
    for name in ("vdd", "drive", "off_ratio"):
        if name not in parameters:
            raise RecordError(f"{folder}: the deck sets no parameter {name}")
    return corner, parameters, figures


def collect(folder, command):
    """CSV text of the runs of bench phase under a signoff sim output folder, first line the command."""
    runs = sorted(Path(folder, "spec", "phase").glob("*/"))
    if not runs:
        raise RecordError(f"{folder}: no runs of bench phase")
    rows = []
    for run in runs:
        corner, parameters, figures = _run(run)
        if float(parameters["off_ratio"]) != 1.0:
            raise RecordError(f"{run}: off_ratio {parameters['off_ratio']} is not 1, so reff_ohm is not at t_OFF = t_ON")
        drive = int(float(parameters["drive"]))
        rows.append((CORNERS.index(corner), float(parameters["vdd"]), -drive,
                     [corner, parameters["vdd"], str(drive)] + [figures[name] for name in FIGURES]))
    lines = [f"# {command}", ",".join(COLUMNS)]
    lines += [",".join(row[-1]) for row in sorted(rows)]
    return "\n".join(lines) + "\n"


def read_runs(path):
    """Recorded runs of the phase bench, keyed by corner, VIN and drive choice."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no recorded runs, the file is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# ") or len(lines[0].strip()) < 3:
        raise RecordError(f"{path}: the first line must be a comment naming the command that made the runs")
    reader = csv.reader(lines[1:])
    header = next(reader, [])
    earlier = "s1_boost" in header
    header = [EARLIER_NAMES.get(name, name) if earlier else name for name in header]
    expected = EARLIER_COLUMNS if earlier else COLUMNS
    missing = [column for column in expected if column not in header]
    if missing:
        raise RecordError(f"{path}: missing column {', '.join(missing)}")
    runs = {}
    for line_number, cells in enumerate(reader, start=3):
        if len(cells) != len(header):
            raise RecordError(f"{path} line {line_number}: {len(cells)} cells under a header of {len(header)}")
        row = dict(zip(header, cells))
        values = {}
        for column in expected[1:]:
            text = row[column]
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise RecordError(f"{path} line {line_number}: {column} reads {text!r}, not a number")
            values[column] = value
        if values["drive"] not in DRIVES:
            raise RecordError(f"{path} line {line_number}: drive reads {row['drive']!r}, not one of 0, 1 and 2")
        key = (row["corner"], values["vdd"], int(values["drive"]))
        if key in runs:
            raise RecordError(f"{path} line {line_number}: a second run at {key}")
        runs[key] = {figure: values[figure] for figure in expected[len(KEYS):]}
    if not runs:
        raise RecordError(f"{path}: no runs below the header")
    return runs


def hand_reff_dead_ohm(point):
    """(t_ON + t_DEAD) / (2 Cf) in ohm, Cf being the flying capacitance of both phases."""
    flying_pf = 2 * point.flying.capacitance_pf
    return (point.t_on_ns + point.t_dead_ns) / (2 * flying_pf) * 1e3


def scaled_reff_ohm(reff_dead_ohm, point, t_off_ns):
    """Output resistance at t_OFF from the one measured at the dead-time floor."""
    # The relation (1 + t_OFF/t_ON) R_eff,full takes R_eff,full at t_OFF = 0,
    # so first take the figure at t_DEAD back by t_ON / (t_ON + t_DEAD).
    reff_full = reff_dead_ohm * point.t_on_ns / (point.t_on_ns + point.t_dead_ns)
    return (1 + t_off_ns / point.t_on_ns) * reff_full


def compare(name, measured, predicted, tolerance=TOLERANCE):
    """Relative deviation of a measured figure from its prediction, or MissError past the tolerance."""
    if not (math.isfinite(measured) and math.isfinite(predicted) and predicted > 0):
        raise MissError(f"{name}: cannot compare measured {measured!r} with predicted {predicted!r}")
    deviation = (measured - predicted) / predicted
    if abs(deviation) > tolerance:
        raise MissError(
            f"{name}: measured {measured:.4g}, predicted {predicted:.4g}, "
            f"{deviation:+.1%} is outside {tolerance:.0%}"
        )
    return deviation


def bench_drives(choice):
    """Drive levels of each switch as the open-loop bench applies them for a drive choice.

    The bench drives every gate from ideal sources held against ground or the switch's own
    node, so no gate charge returns into VOUT."""
    from eskerpump import model

    if choice not in DRIVES:
        raise RecordError(f"drive {choice!r} is not one of {', '.join(map(str, DRIVES))}")

    def levels(vin, vout):
        plan = model.drives(vin, vout)
        earlier = vin - EARLIER_DRIVE_DROP_V
        found = {name: replace(drive, returned=0.0) if choice == 2 else replace(drive, vgs_on=earlier, returned=0.0)
                 for name, drive in plan.items()}
        if choice >= 1:
            found["s1"] = replace(found["s1"], vgs_on=vin + S1_BOOST_V)
        return found

    return levels


@dataclass(frozen=True)
class Prediction:
    corner: str
    vdd: float
    drive: int
    figure: str
    recorded: float
    predicted: float

    @property
    def deviation(self):
        """How far the model reads from the record, as a part of the recorded figure."""
        return (self.predicted - self.recorded) / self.recorded

    @property
    def missed(self):
        return abs(self.deviation) > TOLERANCE


def predict(point, corner_tables, runs, iload, parasitics, shapes, vout_target):
    """The model's figure beside every recorded figure of PREDICTED, run by run."""
    from eskerpump import model

    found = []
    for (corner, vdd, drive), figures in sorted(runs.items(), key=lambda item: (CORNERS.index(item[0][0]),) + item[0][1:]):
        if corner not in corner_tables:
            raise RecordError(f"no device tables at {corner} for the recorded run at VIN {vdd:g} V, drive {drive}")
        t_off = {"dead": point.t_dead_ns * 1e-9, "long": point.t_on_ns * 1e-9}
        results = {name: model.evaluate(point, corner_tables[corner], vdd, iload, vout_target, parasitics, shapes,
                                        t_off=value, drive=bench_drives(drive))
                   for name, value in t_off.items()}
        for figure, which, term in PREDICTED:
            recorded = figures[figure]
            if not (math.isfinite(recorded) and recorded > 0):
                raise RecordError(f"{corner}, VIN {vdd:g} V, drive {drive}: {figure} reads {recorded!r}")
            found.append(Prediction(corner, vdd, drive, figure, recorded, results[which].terms[term]))
    return found
