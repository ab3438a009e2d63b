"""Gate-drive bench deck"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from eskerpump import model, netlist
from eskerpump.design import DesignError
from eskerpump.model import ModelError
from eskerpump.target import shown

REPOSITORY = Path(__file__).resolve().parents[2]
DECK = REPOSITORY / "benches" / "gdrv.sp"
COMMAND = "eskerpump bench gdrv"
# Points of the bench's rows, named as the deck names them: VIN in V and load in A
POINTS = {"low": (2.2, 1.5e-3), "high": (2.6, 1.5e-3), "middle": (2.4, 1.0e-3)}
# The deck cannot tell ss from ff, so every corner runs the loop solution of this one
CORNER = "tt"
DOMAINS = ("s1", "s2", "s3", "s4")
STATES = {"a": ("s1", "s3"), "b": ("s2", "s4")}
# Input edges of each domain after its state's edges, and of each refill input after state B's, in
# ns: (rising, falling). A falling delay below zero ends the pulse before its state does.
TIMING = {"s1": (0.91, 0.3), "s2": (1.6, 0.0), "s3": (0.8, -0.4), "s4": (0.95, 0.6), "refill_s1": (2.6, 0.5),
          "refill_s3": (2.2, 0.8)}
REFILLS = ("refill_s1", "refill_s3")
EDGE_PS = 50
# Periods settled and measured at the dead-time floor and above it
WINDOWS = {True: (12, 4), False: (10, 2)}
# How far the deck's numbers may lie from the model's: t_OFF in ns, voltages in V
TOLERANCES = {"t_off": 0.01, "wide": 0.0, "vout": 0.002, "ct1": 0.002, "cb1": 0.002, "ct2": 0.002, "cb2": 0.002,
              "bs1_1": 0.002, "bs3_1": 0.002, "bs1_2": 0.002, "bs3_2": 0.002}
NODES = ("vout", "ct1", "cb1", "ct2", "cb2", "bs1_1", "bs3_1", "bs1_2", "bs3_2")
SCALES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(.*?)\s*$", re.M)
NUMBER = re.compile(r"([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?)([munp]?)")
PORT = re.compile(r"(IN|G)([1-4])(W?)")


@dataclass(frozen=True)
class Start:
    """Timing of one point and the stage's state as phase 1 enters state A."""

    t_off_s: float
    wide: bool
    vout_v: float
    series_v: float
    parallel_v: float
    boot_s1_v: float
    boot_s3_v: float
    droop_s1_v: float
    droop_s3_v: float

    def initial(self, vin):
        """Node voltages at t = 0. Phase 1 leaves state B with both bootstraps refilled, and
        phase 2 leaves state A with both shared with their gates."""
        cb2 = vin - self.parallel_v
        return {"vout": self.vout_v, "ct1": self.series_v, "cb1": 0.0, "ct2": vin, "cb2": cb2,
                "bs1_1": self.series_v + self.boot_s1_v, "bs3_1": self.boot_s3_v,
                "bs1_2": vin + self.boot_s1_v - self.droop_s1_v, "bs3_2": cb2 + self.boot_s3_v - self.droop_s3_v}

    def parameters(self, vin):
        """Deck parameters of the point, in the deck's units and rounding."""
        found = {"t_off": round(self.t_off_s * 1e9, 4), "wide": 1 if self.wide else 0}
        found.update({node: round(value, 4) for node, value in self.initial(vin).items()})
        return found


def start(point, tables, vin, load, vout_target, parasitics=None, shapes=None):
    """The loop's t_OFF and segments at one point, with the stage's state as a t_ON begins."""
    parasitics = parasitics or model.read_parasitics()
    shapes = shapes or model.outlines(point)
    terms = model.evaluate(point, tables, vin, load, vout_target, parasitics, shapes).terms
    t_off = terms["t_off_ns"] * 1e-9
    wide = terms["wide_on"] > 0.5
    vout = terms["vout_v"]
    stage = model.Stage(point, tables, vin, load, None, wide)
    output = stage.output(vout, t_off)
    supply = stage.supply(vout)
    # Take each bootstrap as its refill leaves it, its rail less the refill switch's drop
    boot = {name: supply.refill[name] - supply.droop[f"refill_{name}"] for name in ("s1", "s3")}
    found = Start(t_off, wide, output.low, output.series, output.parallel, boot["s1"], boot["s3"],
                  supply.droop["s1"], supply.droop["s3"])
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


def checked_timing(timing, t_on_ns):
    """The timing table, or an error where an input would rise before its state's edge or not at all."""
    for name in DOMAINS + REFILLS:
        if name not in timing:
            raise ModelError(f"timing: no delays of {name}")
        rising, falling = timing[name]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (rising, falling)):
            raise ModelError(f"timing: {name} delays {timing[name]!r} are not numbers")
        if rising < 0:
            raise ModelError(f"timing: {name} rises {rising:g} ns before its state's edge")
        if t_on_ns + falling - rising <= 0:
            raise ModelError(f"timing: {name} falls before it rises")
    return timing


def ports(point, cell):
    text = netlist.render(point, cell)
    return next(line.split()[2:] for line in text.splitlines() if line.startswith(".subckt"))


def high_sides(point, phase):
    """Bench node of each domain's high side in one phase."""
    other = 3 - phase
    return {"s1": f"BS1_{phase}",
            "s2": {"VIN": "VIN", "VQ": f"BS3_{other}"}[point.rails["s2"]],
            "s3": f"BS3_{phase}",
            "s4": {"VIN": "VIN", "VDRV": "VDRV"}[point.rails["s4"]]}


def instances(point):
    """Instances, ammeters and input sources of both phases, each pin named from the rendered cells."""
    phase_ports, driver_ports = ports(point, "esk_phase"), ports(point, "esk_gdrv")
    found = []
    for phase in (1, 2):
        other = 3 - phase
        low = {"s1": f"CT{phase}", "s2": "VOUT", "s3": f"CB{phase}", "s4": "0"}
        high = high_sides(point, phase)
        stage = {"VIN": f"PIN{phase}", "VOUT": f"POUT{phase}", "VSS": f"PSS{phase}", "CT": f"CT{phase}",
                 "CB": f"CB{phase}"}
        meters = [(f"VPIN{phase}", "VIN", f"PIN{phase}"), (f"VPOUT{phase}", f"POUT{phase}", "VOUT"),
                  (f"VPSS{phase}", f"PSS{phase}", "0")]
        for port in phase_ports:
            found_port = PORT.fullmatch(port)
            if found_port and found_port.group(1) == "G":
                stage[port] = f"G{phase}{found_port.group(2)}{found_port.group(3)}"
            elif port not in stage:
                raise DesignError(f"esk_phase port {port} has no node in the gate-drive bench")
        driver = {"VIN": f"DIN{phase}", "VOUT": f"DOUT{phase}", "VSS": f"DSS{phase}", "VDRV": f"DDRV{phase}",
                  "VQ": f"DQ{phase}", "CT": f"DCT{phase}", "CB": f"DCB{phase}", "BS1": f"BS1_{phase}",
                  "BS3": f"BS3_{phase}", "R1": f"R{phase}1", "R3": f"R{phase}3"}
        rails = {"VIN": ("VIN", f"DIN{phase}"), "VOUT": (f"DOUT{phase}", "VOUT"), "VSS": (f"DSS{phase}", "0"),
                 "VDRV": ("VDRV", f"DDRV{phase}"), "VQ": (f"BS3_{other}", f"DQ{phase}"),
                 "CT": (f"DCT{phase}", f"CT{phase}"), "CB": (f"DCB{phase}", f"CB{phase}")}
        inputs = []
        for port in driver_ports:
            found_port = PORT.fullmatch(port)
            if port in rails:
                meters.append((f"VD{port}{phase}", *rails[port]))
            elif found_port:
                kind, switch, wide = found_port.groups()
                if kind == "G":
                    driver[port] = f"D{phase}{switch}{wide}"
                    meters.append((f"VG{phase}{switch}{wide}", driver[port], f"G{phase}{switch}{wide}"))
                else:
                    driver[port] = f"IN{phase}{switch}{wide}"
                    domain = f"s{switch}"
                    inputs.append((f"BIN{phase}{switch}{wide}", driver[port], low[domain], high[domain],
                                   f"U{phase}{switch}", bool(wide)))
            elif port not in driver:
                raise DesignError(f"esk_gdrv port {port} has no node in the gate-drive bench")
        for refill, domain in (("R1", "s1"), ("R3", "s3")):
            inputs.append((f"BR{phase}{refill[1]}", driver[refill], low[domain], high[domain], f"UR{phase}{refill[1]}",
                           False))
        found.append({
            "phase": phase,
            "stage": " ".join(stage[port] for port in phase_ports),
            "driver": " ".join(driver[port] for port in driver_ports),
            "meters": meters,
            "inputs": inputs,
            "low": low,
            "high": high,
        })
    return found


def spice(value):
    return f"{value:.6g}"


def render(point, found, timing=TIMING):
    """Text of benches/gdrv.sp for a design point and the start of each point."""
    timing = checked_timing(timing, point.t_on_ns)
    missing = [name for name in POINTS if name not in found]
    if missing:
        raise ModelError(f"gdrv bench: no start of point {', '.join(missing)}")
    segmented = [name for name in DOMAINS if point.switches[name].segmented]
    chains = [(name, False) for name in DOMAINS] + [(name + "w", True) for name in segmented]
    values = {
        "command": COMMAND,
        "source": shown(point.path),
        "t_on": spice(point.t_on_ns * 1e-9),
        "t_dead": spice(point.t_dead_ns * 1e-9),
        "edge": f"{EDGE_PS}p",
        "points": {name: {"vin": vin, "load": spice(load), "start": found[name].parameters(vin),
                          "windows": WINDOWS[found[name].wide]} for name, (vin, load) in POINTS.items()},
        "nodes": NODES,
        "timing": {name: (spice(timing[name][0] * 1e-9), spice(timing[name][1] * 1e-9)) for name in DOMAINS},
        "refills": {name: (spice(timing[name][0] * 1e-9), spice(timing[name][1] * 1e-9)) for name in REFILLS},
        "output": point.output,
        "rails": point.rails,
        "vdrv": spice(model.VDRV_V),
        "uses_vdrv": point.rails["s4"] == "VDRV",
        "phases": instances(point),
        "chains": chains,
        "states": STATES,
        "segmented": segmented,
    }
    return netlist.environment().get_template("gdrv.sp.j2").render(values)


def write(point, found, path=DECK):
    text = render(point, found)
    Path(path).write_text(text)
    return text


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
        expected = point_start.parameters(POINTS[name][0])
        for key, tolerance in TOLERANCES.items():
            difference = deck[name][key] - expected[key]
            if not math.isfinite(difference) or abs(difference) > tolerance:
                found.append(f"{key}_{name}: deck {deck[name][key]:g}, model {expected[key]:g}")
    return found
