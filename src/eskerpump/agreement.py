"""Model agreement with ngspice"""

import gc
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from eskerpump import design as designs
from eskerpump import devices, model, netlist, ngspice
from eskerpump.target import REPOSITORY, read_toml, shown
from eskerpump.units import UnitError, quantity

POINTS = REPOSITORY / "tests" / "cases" / "sizings" / "agreement.toml"
BUILD = REPOSITORY / "build" / "compare"
RECORD = REPOSITORY / "tests" / "cases" / "phase" / "extracted.csv"
RECORD_DESIGN = REPOSITORY / "tests" / "cases" / "phase" / "design.toml"
# Load of every run in the open-loop record
RECORD_LOAD = 1.5e-3
TOLERANCE = 0.15
# The runs of one limit hold VOUT on this many times Cout, since the limit terms take VOUT as fixed
OUTPUT = 10
SETTLE_PERIODS = 30
MEASURE_PERIODS = 10
# Time the model this many times and keep the fastest, as a benchmark does
SPEED_REPEATS = 5
# The mean output of the window's two halves may differ by this part of VIN/2 - VOUT, and the
# charge that each rail delivers by this part of its charge over the window
DRIFT = 0.01
RAIL_DRIFT = 0.01
# Runs that are not settled start again from their end state, at most this many times
RESTARTS = 3
# VOUT at the t_DEAD floor must agree within this many volts, since a return of gate charge
# counted on the wrong rail moves it by some 20 mV while R_out moves by under 8 %
VOUT_TOLERANCE_V = 5e-3
TIME_LIMIT_S = 900
# Switch each gate through this resistance. At 20 ohm the wide runs left Newton stuck on a gate edge.
GATE_SWITCH_OHM = 100
# Bootstraps of the held rails' model, in pF, so large that none droops, as the held rails are ideal
HELD_BOOTSTRAP_PF = 1e9
LIBRARIES = ("cornerMOShv.lib", "cornerCAP.lib", "cornerDIO.lib")
RAILS = ("in", "s1", "s2", "s3", "s4")
HALVES = ("", "_first", "_second")
NODES = ("vout", "ct1", "cb1", "ct2", "cb2", "r11", "r21", "r13", "r23")
# Bootstraps by the rail that refills them: top node and the node it rides on
BOOTSTRAPS = {"s1": (("r11", "ct1"), ("r21", "ct2")), "s3": (("r13", "cb1"), ("r23", "cb2"))}
# Key of the design's [drive] table that names each switch's rail; S3 always takes VIN
DRIVE_KEYS = {"s1": "s1_refill", "s2": "s2", "s4": "s4"}
# Gates of both phases: name, the control that turns it on and its low side's key
GATES = (("11", "A", "s11"), ("13", "A", "s13"), ("12", "B", "s2"), ("14", "B", "s4"),
         ("21", "B", "s21"), ("23", "B", "s23"), ("22", "A", "s2"), ("24", "A", "s4"))
FIGURES = (
    "window_s",
    "vout_mean_v",
    "vout_first_v",
    "vout_second_v",
    "vout_max_v",
    "vout_min_v",
    *(f"q_{rail}{half}_c" for half in HALVES for rail in RAILS),
    *(f"end_{node}_v" for node in NODES),
    *(f"boot_{top}_{when}_v" for pairs in BOOTSTRAPS.values() for top, _ in pairs for when in ("from", "end")),
)
POINT_KEYS = {"name", "sizing", "corner", "vin", "load", "t_off", "wide", "large", "gate_charge", "ripple", "speed",
              "vout", "returned", "drivers"}
FLAGS = ("gate_charge", "ripple", "speed", "vout", "returned", "drivers")
# Control of each phase's states: the pulse that turns on S1 and S3, then S2 and S4
STATES = {"1": ("A", "B"), "2": ("B", "A")}
FACTORS = ("wide", "large")
RUN_KINDS = ("sizing", "wide", "large", "held")
# Runs that change the sizing to take one limit term alone
LIMIT_KINDS = ("wide", "large")
PENDING = REPOSITORY / "signoff" / "pending"
LISTED = "tests:check-model:"


class CompareError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    name: str
    sizing: Path
    corner: str
    vin: float
    load: float
    t_off: float
    wide: int = 0
    large: int = 0
    gate_charge: bool = False
    ripple: bool = False
    speed: bool = False
    vout: bool = False
    returned: bool = False
    drivers: bool = False
    at_dead: bool = False


def read_points(path=POINTS):
    """Points of the agreement check, in the file's order."""
    path = Path(path)
    data = read_toml(path, CompareError, "agreement points")
    entries = data.get("point")
    if not isinstance(entries, list) or not entries:
        raise CompareError(f"{shown(path)}: no [[point]] tables")
    points, names = [], set()
    for number, entry in enumerate(entries, start=1):
        where = f"{shown(path)}, point {number}"
        unknown = sorted(set(entry) - POINT_KEYS)
        if unknown:
            raise CompareError(f"{where}: unknown key {', '.join(unknown)}")
        missing = [key for key in ("name", "sizing", "corner", "vin", "load", "t_off") if key not in entry]
        if missing:
            raise CompareError(f"{where}: missing key {', '.join(missing)}")
        name = entry["name"]
        if not isinstance(name, str) or not name or name in names:
            raise CompareError(f"{where}: name {name!r} is empty, not text or given twice")
        names.add(name)
        try:
            vin = quantity(entry["vin"], "V", f"{where}: vin")
            load = quantity(entry["load"], "mA", f"{where}: load") * 1e-3
            # Take the sizing's own t_DEAD where the point names it, so that it stays on the floor
            t_off = None if entry["t_off"] == "t_dead" else quantity(entry["t_off"], "ns", f"{where}: t_off") * 1e-9
        except UnitError as exception:
            raise CompareError(str(exception)) from None
        if not (vin > 0 and load > 0 and (t_off is None or t_off > 0)):
            raise CompareError(f"{where}: vin, load and t_off must be above 0")
        flags = {}
        for flag in FLAGS:
            value = entry.get(flag, False)
            if not isinstance(value, bool):
                raise CompareError(f"{where}: {flag} reads {value!r}, not true or false")
            flags[flag] = value
        for factor in FACTORS:
            value = entry.get(factor, 0)
            if factor in entry and (isinstance(value, bool) or not isinstance(value, int) or value < 1):
                raise CompareError(f"{where}: {factor} reads {value!r}, not a whole number of at least 1")
            flags[factor] = value
        if bool(flags["wide"]) != bool(flags["large"]):
            raise CompareError(f"{where}: give both wide and large, or neither")
        if flags["drivers"] and (flags["wide"] or flags["returned"] or flags["gate_charge"]):
            raise CompareError(f"{where}: a point with real drivers runs its sizing alone, without wide, large, "
                               f"returned or gate_charge")
        try:
            devices.corner(entry["corner"])
        except devices.DeviceError as exception:
            raise CompareError(f"{where}: {exception}") from None
        points.append(Point(name, path.parent / entry["sizing"], entry["corner"], vin, load, t_off, **flags))
    return points


def resolve(point, sizing):
    """The point with its t_OFF in seconds, the sizing's t_DEAD where it names it, and at_dead set there."""
    if point.t_off is not None:
        return point
    return replace(point, t_off=sizing.t_dead_ns * 1e-9, at_dead=True)


def wide(design, factor):
    """The design point with every switch and wide segment factor times wider, in as many more fingers."""
    switches = {name: replace(switch, width_um=switch.width_um * factor, fingers=switch.fingers * factor,
                              wide_width_um=switch.wide_width_um * factor, wide_fingers=switch.wide_fingers * factor)
                for name, switch in design.switches.items()}
    return replace(design, switches=switches)


def large(design, factor):
    """The design point with each phase's flying capacitance factor times larger, in units of the same side."""
    flying = design.flying
    return replace(design, flying=designs.capbank("flying", flying.capacitance_pf_requested * factor, flying.side_um))


def steady(design):
    """The design point with OUTPUT times the output capacitance, so that VOUT barely moves."""
    output = design.output
    return replace(design, output=designs.capbank("output", output.capacitance_pf_requested * OUTPUT, output.side_um))


def variant(design, kind, point):
    """The design point of one run kind: the sizing itself, also with its rails held, or its wide or
    large-Cf variant on a steady output."""
    if kind in ("sizing", "held"):
        return design
    if kind == "wide":
        return steady(wide(design, point.wide))
    if kind == "large":
        return steady(large(design, point.large))
    raise CompareError(f"unknown run kind {kind!r}")


@dataclass(frozen=True)
class Start:
    """Node voltages that a run starts from, named as in the bench."""

    vout: float
    ct1: float
    cb1: float
    ct2: float
    cb2: float
    r11: float
    r21: float
    r13: float
    r23: float


def wells(design, tables, vin):
    """Each bootstrap top's well junction as (node, well sides in um, units of the kit's unit).

    Count the units from the bootstrap's capacitance at VIN, about where it stands."""
    width, height = devices.well_outline(*devices.BOOTSTRAP_UNIT)
    unit = tables.bootstrap.capacitance_f(vin)
    found = []
    for key, nodes in (("s1", ("R11", "R21")), ("s3", ("R13", "R23"))):
        units = design.bootstraps_pf[key] * 1e-12 / unit
        found += [(node, width, height, units) for node in nodes]
    return tuple(found)


def held(design, tables, vin, load):
    """Drive of the design's rails at their ideal levels with nothing returned into VOUT, as the
    held runs and the runs of one limit hold their rails against ground."""
    ideal = replace(design, bootstraps_pf={key: HELD_BOOTSTRAP_PF for key in design.bootstraps_pf})
    stage = model.Stage(ideal, tables, vin, load)

    def drive(vin, vout):
        return {name: replace(level, returned=0.0) for name, level in stage.supply(vout).levels.items()}

    return drive


def rails_of(design):
    """Rail of each switch's gate charge, as the design point chooses it."""
    return {name: design.rails[DRIVE_KEYS[name]] if name in DRIVE_KEYS else "VIN" for name in model.SWITCHES}


def start(design, tables, vin, load, t_off, drive=None, wide_on=False):
    """Steady state that a run starts from, by the model's linear stage on the tables' resistances.

    Phase 1 stands at the end of state B (CT1 at the flying voltage, CB1 at 0) and phase 2 at the
    end of state A (CT2 at VIN). Each bootstrap stands where its refill left it, less the gate
    charge it gave in phase 2, as the model's supply of the design's rails gives them. drive, where
    given, stands for the design's rails as in model.evaluate."""
    stage = model.Stage(design, tables, vin, load, drive, wide_on)
    t_on = stage.t_on
    vout = vin / 2 - load * (t_on + t_off) / (4 * stage.flying)
    # Take three passes, since the drive of S1 and S2 follows VOUT
    for _ in range(3):
        vout = stage.output(vout, t_off).low
    limits = stage.limits(vout)
    supply = stage.supply(vout)
    a, b = model.settled_fractions(t_on, limits.r_a * stage.flying, limits.r_b * stage.flying)
    series, parallel = vin - vout, vout
    after_b = (parallel * (1 - b) + b * series * (1 - a)) / (1 - a * b)
    after_a = series + (after_b - series) * a
    # A drive of ideal rails refills each bootstrap to the level that it drives at
    refill = supply.refill or {"s1": supply.levels["s1"].vgs_on, "s3": supply.levels["s3"].vgs_on}
    droop = {name: supply.droop.get(name, 0.0) for name in ("s1", "s3")}
    # S1's bootstrap fills to its rail, VP or VQ on VOUT, while CT falls to its lowest at the end
    # of state B, and S3's to VIN while CB = 0
    rail = vout + refill["s1"]
    found = {"vout": vout, "ct1": after_b, "cb1": 0.0, "ct2": vin, "cb2": vin - after_a,
             "r11": rail, "r21": vin + rail - after_b - droop["s1"],
             "r13": refill["s3"], "r23": vin - after_a + refill["s3"] - droop["s3"]}
    return Start(**{name: round(value, 4) for name, value in found.items()})


def ending(figures):
    """The state at the end of a run, to start the next run from."""
    return Start(**{name: figures[f"end_{name}_v"] for name in NODES})


def spice(value):
    return f"{value:.6g}"


def deck(name, design, corner_name, vin, load, t_off, plate_f, begin, isolated=False, wide_on=False,
         kit=devices.KIT, wells=(), drivers=False):
    """Text of one run of the agreement bench; isolated keeps the gate charge out of the stage, and wide_on
    switches the wide segments with their narrow ones."""
    header = devices.header(devices.corner(corner_name), LIBRARIES + (("cornerMOSlv.lib",) if drivers else ()), kit)
    vp = vin + min(model.VDRV_V, model.VP_CLAMP_V)
    rails = rails_of(design)
    low = ({"s11": "L11", "s21": "L21", "s13": "L13", "s23": "L23", "s2": "L2", "s4": "0"} if isolated else
           {"s11": "CT1", "s21": "CT2", "s13": "CB1", "s23": "CB2", "s2": "VOUT", "s4": "0"})
    gates = [(gate, control, low[key]) for gate, control, key in GATES]
    segmented = [name[1] for name in model.SWITCHES if design.switches[name].segmented]
    lines, inputs = driver_bench(design, wide_on) if drivers else ([], [])
    values = {
        "name": name,
        "header": header,
        "phase": netlist.render(design, "esk_phase").rstrip("\n"),
        "vin": spice(vin),
        "load": spice(load),
        "t_on": spice(design.t_on_ns * 1e-9),
        "t_off": spice(t_off),
        "vp": spice(vp),
        "vdrv": spice(model.VDRV_V),
        "settle": SETTLE_PERIODS,
        "measure": MEASURE_PERIODS,
        "output": design.output,
        "plate": spice(plate_f) if plate_f else None,
        "gate_switch": GATE_SWITCH_OHM,
        "bootstrap_s1": spice(design.bootstraps_pf["s1"] * 1e-12),
        "bootstrap_s3": spice(design.bootstraps_pf["s3"] * 1e-12),
        "wells": [] if isolated else list(wells),
        "start": begin,
        "isolated": isolated,
        "rails": rails,
        "used": {rail for rail in rails.values()},
        "node": {"VIN": "VINB", "VP": "VP", "VDRV": "VDRV", "VQ": "VQ"},
        "gates": gates,
        "segmented": segmented,
        "wide_gates": [gate for gate in gates if gate[0][1] in segmented],
        "wide_on": wide_on,
        "halves": HALVES,
        "sources": ("12", "22", "14", "24") if drivers else ("11", "21", "12", "22", "13", "23", "14", "24"),
        "drivers": drivers,
        "driver_lines": lines,
        "driver_inputs": inputs,
        "gdrv": netlist.render(design, "esk_gdrv").rstrip("\n") if drivers else "",
        "nodes": NODES,
        "bootstraps": [pair for pairs in BOOTSTRAPS.values() for pair in pairs],
    }
    return netlist.environment().get_template("agreement.sp.j2").render(values)


def driver_bench(design, wide_on):
    """Instance lines of both phases' esk_gdrv and their inputs as (name, node, low side, high side, control).

    Each port of the cell takes its phase's bench node. An input swings over its domain with the
    state that turns its switch on, a refill input with the other, and a wide segment's input
    stays at its low side unless wide_on."""
    text = netlist.render(design, "esk_gdrv")
    ports = next(line.split()[2:] for line in text.splitlines() if line.startswith(".subckt"))
    lines, inputs = [], []
    for phase, (on, off) in STATES.items():
        other = "2" if phase == "1" else "1"
        high = {"s1": f"R{phase}1", "s3": f"R{phase}3",
                "s2": {"VIN": f"R{phase}2", "VQ": f"R{other}3"}[design.rails["s2"]],
                "s4": {"VIN": f"R{phase}2", "VDRV": f"R{phase}4"}[design.rails["s4"]]}
        low = {"s1": f"CT{phase}", "s2": "VOUT", "s3": f"CB{phase}", "s4": "0"}
        control = {"s1": on, "s3": on, "s2": off, "s4": off}
        nodes = {"VIN": f"R{phase}2", "VOUT": "VOUT", "VSS": "0", "VDRV": f"R{phase}4", "VQ": f"R{other}3",
                 "CT": f"CT{phase}", "CB": f"CB{phase}", "BS1": f"R{phase}1", "BS3": f"R{phase}3",
                 "R1": f"F{phase}1", "R3": f"F{phase}3"}
        for port in ports:
            found = re.fullmatch(r"(IN|G)([1-4])(W?)", port)
            if found:
                kind, switch, wide_mark = found.groups()
                nodes[port] = f"{'I' if kind == 'IN' else 'G'}{phase}{switch}{wide_mark}"
                if kind == "IN":
                    key = f"s{switch}"
                    active = control[key] if (not wide_mark or wide_on) else None
                    inputs.append((f"I{phase}{switch}{wide_mark}", nodes[port], low[key], high[key], active))
            elif port not in nodes:
                raise CompareError(f"esk_gdrv port {port} has no node in the agreement bench")
        for refill, key in (("R1", "s1"), ("R3", "s3")):
            inputs.append((f"F{phase}{refill[1]}", nodes[refill], low[key], high[key], off))
        lines.append(f"XD{phase} {' '.join(nodes[port] for port in ports)} esk_gdrv")
    return lines, inputs


def read_log(text, where):
    """Figures that one run printed, or CompareError for a failed, empty or garbled run."""
    lines = text.splitlines()
    if not lines:
        raise CompareError(f"{where}: the ngspice output is empty")
    failed = ngspice.failure(text)
    if failed:
        raise CompareError(f"{where}: ngspice failed: {failed}")
    figures = {}
    for line in lines:
        found = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not found or found.group(1) not in FIGURES:
            continue
        name, text_value = found.groups()
        if name in figures:
            raise CompareError(f"{where}: {name} is printed twice")
        try:
            value = float(text_value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CompareError(f"{where}: {name} reads {text_value!r}, not a number")
        figures[name] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise CompareError(f"{where}: no {', '.join(missing)} in the ngspice output")
    return figures


@dataclass
class Outcome:
    figures: dict
    seconds: float
    ran: bool
    folder: Path


def simulate(text, build=BUILD, kit=devices.KIT, models=None):
    """Figures of one run, from the cache under build where the same deck has run before."""
    models = models or devices.model_hash(kit)
    init = devices.spiceinit(kit)
    folder = Path(build) / ngspice.key(models, init, text)
    result = folder / "figures.txt"
    if result.is_file():
        text = result.read_text()
        figures = read_log(text, shown(result))
        seconds = re.search(r"^seconds = ([0-9.]+)$", text, re.M)
        if not seconds:
            raise CompareError(f"{shown(result)}: no processor time of the run, a line 'seconds = N'")
        return Outcome(figures, float(seconds.group(1)), False, folder)
    run = ngspice.run(folder, text, init, TIME_LIMIT_S, CompareError)
    figures = read_log(run.output, shown(folder / "ngspice.log"))
    lines = [f"{name} = {figures[name]!r}" for name in FIGURES] + [f"seconds = {run.seconds:.3f}"]
    result.write_text("\n".join(lines) + "\n")
    return Outcome(figures, run.seconds, True, folder)


def unsettled(figures, vin, design, drivers=False):
    """Why a run is not settled, or None: VOUT or a rail's charge differs between the window's halves,
    or a rail's bootstraps store part of its charge."""
    vout = figures["vout_mean_v"]
    drift = figures["vout_second_v"] - figures["vout_first_v"]
    if abs(drift) > DRIFT * (vin / 2 - vout):
        return (f"the window's second half reads VOUT {drift * 1e3:+.2f} mV from its first, "
                f"more than {DRIFT:.0%} of VIN/2 - VOUT")
    for rail in RAILS:
        first, second = figures[f"q_{rail}_first_c"], figures[f"q_{rail}_second_c"]
        if abs(second - first) > RAIL_DRIFT * abs(first + second) / 2:
            label = "VIN" if rail == "in" else f"the rail of {rail.upper()}"
            return (f"{label} delivers {first:.4g} C in the window's first half and {second:.4g} C in its "
                    f"second, more than {RAIL_DRIFT:.0%} apart")
    # Catch a bootstrap that creeps too slowly for the halves to differ, by the charge that it
    # stores over the window
    for rail, pairs in BOOTSTRAPS.items():
        capacitance = design.bootstraps_pf[rail] * 1e-12
        stored = sum(capacitance * (figures[f"boot_{top}_end_v"] - figures[f"boot_{top}_from_v"]) for top, _ in pairs)
        # Real drivers refill both bootstraps from VIN through S2's port, S1's by way of VQ
        delivered = figures["q_s2_c"] if drivers else figures[f"q_{rail}_c"]
        if abs(stored) > RAIL_DRIFT * abs(delivered):
            return (f"the bootstraps of {rail.upper()} store {stored:.4g} C over the window, more than "
                    f"{RAIL_DRIFT:.0%} of the {delivered:.4g} C that their rail delivers")
    return None


def measured(figures, design, vin, load, t_off, where, drivers=False):
    """Output resistance, efficiency, ripple and gate charge per turn-on of one run."""
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise CompareError(f"{where}: no {', '.join(missing)} in the run's figures")
    period = 2 * (design.t_on_ns * 1e-9 + t_off)
    window = figures["window_s"]
    if abs(window - MEASURE_PERIODS * period) > 1e-6 * window:
        raise CompareError(f"{where}: the window is {window:g} s, not {MEASURE_PERIODS} periods of {period:g} s")
    vout = figures["vout_mean_v"]
    if not 0 < vout < vin / 2:
        raise CompareError(f"{where}: mean VOUT {vout:g} V lies outside 0 to VIN/2")
    reason = unsettled(figures, vin, design, drivers)
    if reason:
        raise CompareError(f"{where}: not settled, {reason}")
    # Weigh each rail's charge by what it costs from VIN. VQ's charge, which the bench draws
    # from VOUT, costs one coulomb from VIN in the converter, where VIN refills S3's bootstrap.
    charges = {name: figures[f"q_{name}_c"] for name in model.SWITCHES}
    drawn = figures["q_in_c"]
    if drivers:
        # Real drivers draw on the bench's VIN through S2's sources and on VDRV through S4's,
        # one coulomb from VIN each, and take VQ from the other phase inside the bench
        if charges["s2"] <= 0 or charges["s4"] < 0:
            raise CompareError(f"{where}: the drivers drew {charges['s2']:g} C from VIN and {charges['s4']:g} C "
                               f"from VDRV")
        drawn += model.RAIL_COST["VIN"] * charges["s2"] + model.RAIL_COST["VDRV"] * charges["s4"]
    for name, rail in rails_of(design).items():
        if drivers:
            break
        if rail not in model.RAIL_COST:
            raise CompareError(f"{where}: the rail {rail!r} of {name.upper()} has no cost per coulomb")
        if charges[name] <= 0:
            raise CompareError(f"{where}: the rail of {name.upper()} delivered {charges[name]:g} C")
        drawn += model.RAIL_COST[rail] * charges[name]
    p_in = vin * drawn / window
    p_out = vout * load
    result = {
        "r_out_ohm": (vin / 2 - vout) / load,
        "efficiency_pct": 100 * p_out / p_in,
        "ripple_mv": 1e3 * (figures["vout_max_v"] - figures["vout_min_v"]),
        "vout_v": vout,
        "i_in_ua": 1e6 * figures["q_in_c"] / window,
    }
    for name in () if drivers else model.SWITCHES:
        result[f"q_{name}_pc"] = 1e12 * charges[name] / (2 * MEASURE_PERIODS)
    return result


@dataclass(frozen=True)
class Comparison:
    point: str
    what: str
    unit: str
    model: float
    ngspice: float
    limit: float = TOLERANCE
    absolute: bool = False
    listed: bool = False

    @property
    def deviation(self):
        """How far the model reads from ngspice, in the figure's unit where the limit is absolute
        and as a part of the ngspice figure otherwise."""
        if self.absolute:
            return self.model - self.ngspice
        return (self.model - self.ngspice) / self.ngspice

    @property
    def missed(self):
        return abs(self.deviation) > self.limit

    @property
    def row(self):
        """Name of the comparison's row on the pending list, where a miss is listed."""
        return LISTED + slug(self.point) + ":" + slug(self.what)

    def line(self):
        mark = ("MISS, listed" if self.listed else "MISS") if self.missed else "ok"
        if self.absolute:
            scale, unit = (1e3, "m" + self.unit) if self.unit == "V" else (1.0, self.unit)
            off = f"{self.deviation * scale:+.1f} {unit}, limit {self.limit * scale:.3g} {unit}"
        else:
            off = f"{self.deviation:+.1%}"
        return (f"{mark:4} {self.point}: {self.what}: model {self.model:.4g} {self.unit}, "
                f"ngspice {self.ngspice:.4g} {self.unit}, {off}")


def slug(text):
    return re.sub(r"[^a-z0-9]+", "_", text.lower()).strip("_")


def compare(point, what, unit, model_value, ngspice_value, limit=None, absolute=False, signed=False):
    """One comparison, refused where either figure is not a positive number; the limit is TOLERANCE unless given.

    signed admits figures of zero or below in an absolute comparison, as a return that the model
    puts at nothing."""
    if signed and not absolute:
        raise CompareError(f"{point}: {what}: a comparison of figures that may be zero or below must be absolute")
    for label, value in (("model", model_value), ("ngspice", ngspice_value)):
        number = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
        if signed and not number:
            raise CompareError(f"{point}: {what}: the {label} figure {value!r} is not a number")
        if not signed and not (number and value > 0):
            raise CompareError(f"{point}: {what}: the {label} figure {value!r} is not a positive number")
    limit = TOLERANCE if limit is None else limit
    if not (isinstance(limit, (int, float)) and math.isfinite(limit) and limit > 0):
        raise CompareError(f"{point}: {what}: the limit {limit!r} is not a positive number")
    return Comparison(point, what, unit, float(model_value), float(ngspice_value), limit, absolute)


def worst(comparisons):
    """The comparison furthest from ngspice as a part of its limit."""
    if not comparisons:
        raise CompareError("no comparisons to pick the worst from")
    return max(comparisons, key=lambda comparison: abs(comparison.deviation) / comparison.limit)


def listed_rows(path=PENDING):
    """Rows of the pending list that name a miss of this check, with their reasons."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no pending list at {shown(path)}")
    rows = {}
    for line in path.read_text().splitlines():
        if line.startswith(LISTED):
            name, _, reason = line.partition(" ")
            if not reason.strip():
                raise CompareError(f"{shown(path)}: row {name} gives no reason")
            rows[name] = reason.strip()
    return rows


def mark_listed(comparisons, rows, whole=True):
    """The comparisons with their listed misses marked, and the rows that name no miss.

    With whole, the comparisons are the committed points' and a row that names none of them
    is stale too; otherwise only a row of a comparison made here is judged."""
    marked = [replace(comparison, listed=comparison.row in rows) for comparison in comparisons]
    missed = {comparison.row for comparison in marked if comparison.missed}
    made = {comparison.row for comparison in marked}
    stale = sorted(row for row in rows if row not in missed and (whole or row in made))
    return marked, stale


def stage_efficiency(terms):
    """The model's efficiency without the control allowance and a VP pump's overhead, which the bench
    does not hold.

    The bench's VP is an ideal source, so its pump's plate and switches (p_pump_uw, which the model
    adds through VP's cost) are left out, and the term is 0 where no rail is VP. The bench holds the
    bootstraps' wells as the kit's diode, so the model's well term stays in."""
    return 100 * terms["p_out_uw"] / (terms["p_in_uw"] - terms["p_control_uw"] - terms["p_pump_uw"])


def returns(design):
    """Whether the model returns gate charge into VOUT, which a rail held against ground does for S2 and S1's refill."""
    return any(model.returned(design.rails[key], True) for key in ("s2", "s1_refill"))


def comparisons_of(point, results, design):
    """Comparisons of one point from {kind: (model Result, measured figures)} on its sizing."""
    terms, bench = results["sizing"][0].terms, results["sizing"][1]
    found = [
        compare(point.name, "efficiency", "%", stage_efficiency(terms), bench["efficiency_pct"]),
        compare(point.name, "output resistance", "ohm", terms["r_eff_ohm"], bench["r_out_ohm"]),
    ]
    if point.wide:
        found.append(compare(point.name, "slow-limit term alone", "ohm",
                             results["wide"][0].terms["r_ssl_ohm"], results["wide"][1]["r_out_ohm"]))
        found.append(compare(point.name, "fast-limit term alone", "ohm",
                             results["large"][0].terms["r_fsl_ohm"], results["large"][1]["r_out_ohm"]))
    if point.vout:
        found.append(compare(point.name, "VOUT", "V", terms["vout_v"], bench["vout_v"], VOUT_TOLERANCE_V, True))
    if point.returned:
        # A coulomb that the gates return into VOUT saves half a coulomb from VIN, so the
        # return is twice what VIN draws less than with every rail held against ground
        saved = results["held"][1]["i_in_ua"] - bench["i_in_ua"]
        if "VQ" not in (design.rails["s2"], design.rails["s1_refill"]):
            found.append(compare(point.name, "gate current returned into VOUT", "uA", terms["i_return_ua"], 2 * saved))
        else:
            # Where S2 or S1's refill is on VQ the bench may take more from VOUT than it returns, so
            # compare in uA, within 15 % of the gate current of S1 and S2, which a rail held
            # against ground would return
            gate = 2 * terms["rate_mhz"] * (terms["q_s1_pc"] + terms["q_s2_pc"])
            found.append(compare(point.name, "gate current returned into VOUT", "uA", terms["i_return_ua"], 2 * saved,
                                 TOLERANCE * gate, absolute=True, signed=True))
    if point.ripple:
        found.append(compare(point.name, "ripple", "mV", terms["ripple_mv"], bench["ripple_mv"]))
    if point.gate_charge:
        for name in model.SWITCHES:
            found.append(compare(point.name, f"{name.upper()} gate charge per turn-on", "pC",
                                 terms[f"q_{name}_pc"], bench[f"q_{name}_pc"]))
    return found


@dataclass
class Run:
    point: Point
    kind: str
    design: object
    shapes: object
    plate: float = 0.0
    begin: Start = None
    outcome: Outcome = None
    seconds: float = 0.0
    restarts: int = 0
    wells: tuple = ()

    @property
    def label(self):
        return self.point.name if self.kind == "sizing" else f"{self.point.name}, {self.kind}"

    @property
    def isolated(self):
        return self.kind != "sizing"

    @property
    def drivers(self):
        return self.point.drivers and self.kind == "sizing"

    @property
    def wide_on(self):
        """Whether the wide segments switch, which they do where the point sits at the sizing's t_DEAD."""
        return self.point.at_dead and self.design.segmented

    def text(self, begin):
        point = self.point
        return deck(self.label, self.design, point.corner, point.vin, point.load, point.t_off, self.plate, begin,
                    isolated=self.isolated, wide_on=self.wide_on, wells=self.wells, drivers=self.drivers)


def tables_for(runs, workers=None, build=devices.BUILD):
    """Device tables of every run's design point at its corner, keyed by (run kind, sizing, corner)."""
    wanted = {}
    for run in runs:
        key = (run.kind, run.point.sizing.resolve(), run.drivers)
        wanted.setdefault(key, (run.design, set()))[1].add(run.point.corner)
    found, ran, count = {}, 0, 0
    for key, (design, corner_names) in wanted.items():
        # Real drivers need the hv PMOS table for their refill switches
        made, made_ran, made_count = devices.load(design, sorted(corner_names), build, workers=workers,
                                                  others=bool(getattr(design, "drivers", None)))
        ran, count = ran + made_ran, count + made_count
        for corner_name, corner_tables in made.items():
            found[(*key, corner_name)] = corner_tables
    return found, ran, count


def run_tables(tables, run):
    return tables[(run.kind, run.point.sizing.resolve(), run.drivers, run.point.corner)]


def settle(run, build, kit, models):
    """Run one deck, and start it again from its end state while it is not settled."""
    begin = run.begin
    for restart in range(RESTARTS + 1):
        outcome = simulate(run.text(begin), build, kit, models)
        run.seconds += outcome.seconds
        reason = unsettled(outcome.figures, run.point.vin, run.design, run.drivers)
        if not reason:
            run.outcome, run.restarts = outcome, restart
            return run
        print(f"ngspice {run.label} at {run.point.corner}: not settled ({reason}), "
              f"starting again from its end state", flush=True)
        begin = ending(outcome.figures)
    raise CompareError(f"{run.label} at {run.point.corner} ({shown(outcome.folder)}): not settled after "
                       f"{RESTARTS} restarts from the end state, {reason}")


def simulate_runs(runs, build, workers=None, kit=devices.KIT):
    """Run every deck until it settles, in parallel with one thread per ngspice run, and say each as it ends."""
    models = devices.model_hash(kit)
    workers = workers or max(1, min(len(runs), devices.cores()))

    def one(run):
        settle(run, build, kit, models)
        how = f"ran in {run.seconds:.1f} s of one core" if run.outcome.ran else "from the cache"
        again = f", {run.restarts} restart{'s' if run.restarts > 1 else ''}" if run.restarts else ""
        print(f"ngspice {run.label} at {run.point.corner}: {how}{again} ({shown(run.outcome.folder)})", flush=True)
        return run

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, runs))


def speed(runs, tables, target, parasitics):
    """Seconds of the model at the speed points and of the ngspice runs that it predicts."""
    chosen = [run for run in runs if run.point.speed and run.kind == "sizing"]
    if not chosen:
        return None
    timings = []
    # Hold the garbage collector off while timing, as timeit does
    gc.disable()
    try:
        for _ in range(SPEED_REPEATS):
            began = time.perf_counter()
            for run in chosen:
                model.evaluate(run.design, run_tables(tables, run), run.point.vin, run.point.load, target.vout_v,
                               parasitics, run.shapes, t_off=run.point.t_off, drive=drive_of(run, tables),
                               wide=run.wide_on)
            timings.append(time.perf_counter() - began)
    finally:
        gc.enable()
    model_seconds = min(timings)
    ngspice_seconds = sum(run.seconds for run in chosen)
    fresh = all(run.outcome.ran for run in chosen)
    return len(chosen), model_seconds, ngspice_seconds, fresh


def check(points_path=POINTS, build=BUILD, workers=None, target=None, tables_build=devices.BUILD, pending=PENDING):
    """Run the agreement check, print every comparison, and return the comparisons and the stale rows."""
    from eskerpump import target as targets

    target = target or targets.load(targets.DEFAULT)
    points = read_points(points_path)
    print(f"agreement points {shown(points_path)}: {len(points)}", flush=True)
    parasitics = model.read_parasitics()

    # runs of each point
    runs, resolved = [], []
    for point in points:
        sizing = designs.load(point.sizing, target)
        point = resolve(point, sizing)
        resolved.append(point)
        kinds = ("sizing",) + (LIMIT_KINDS if point.wide else ()) + (("held",) if point.returned else ())
        for kind in kinds:
            design = variant(sizing, kind, point)
            # Keep the drivers' charge out of the model where the bench switches the gates ideally
            if not (point.drivers and kind == "sizing"):
                design = replace(design, drivers=None, refills=None, bootstrap_units=None)
            elif not design.drivers:
                raise CompareError(f"{point.name}: {shown(point.sizing)} has no driver tables")
            runs.append(Run(point, kind, design, model.outlines(design)))

    # device tables
    began = time.monotonic()
    tables, ran, count = tables_for(runs, workers, tables_build)
    print(f"device tables: {ran} of {count} sweeps run in ngspice, {count - ran} from the cache, "
          f"{time.monotonic() - began:.1f} s", flush=True)

    # starting states
    for run in runs:
        point = run.point
        run.begin = start(run.design, run_tables(tables, run), point.vin, point.load, point.t_off,
                          drive_of(run, tables), run.wide_on)
        # The runs of one limit leave the bottom plate out, since at 50 times Cf it would
        # take a third of the load
        run.plate = 0.0 if run.kind in LIMIT_KINDS else model.plate_f(parasitics, run.shapes.flying)
        run.wells = wells(run.design, run_tables(tables, run), point.vin)

    # ngspice
    print(f"ngspice: {len(runs)} runs under {shown(build)}", flush=True)
    simulate_runs(runs, build, workers)

    # comparisons
    print(f"\ncomparisons, the model against ngspice, each within {TOLERANCE:.0%} "
          f"and VOUT within {VOUT_TOLERANCE_V * 1e3:g} mV", flush=True)
    found = []
    for point in resolved:
        results = {}
        for run in (run for run in runs if run.point is point):
            terms = model.evaluate(run.design, run_tables(tables, run), point.vin, point.load, target.vout_v,
                                   parasitics, run.shapes, t_off=point.t_off, drive=drive_of(run, tables),
                                   wide=run.wide_on)
            bench = measured(run.outcome.figures, run.design, point.vin, point.load, point.t_off,
                             f"{run.label} ({shown(run.outcome.folder)})", run.drivers)
            results[run.kind] = (terms, bench)
        sizing = next(run.design for run in runs if run.point is point and run.kind == "sizing")
        found.extend(comparisons_of(point, results, sizing))
    comparisons, stale = mark_listed(found, listed_rows(pending),
                                     whole=Path(points_path).resolve() == POINTS.resolve())
    for comparison in comparisons:
        print(comparison.line(), flush=True)
    for row in stale:
        print(f"STALE {row}: the pending list names a miss that this check no longer makes", flush=True)

    # speed
    record = speed(runs, tables, target, parasitics)
    if record:
        count, model_seconds, ngspice_seconds, fresh = record
        how = "run in this check" if fresh else "some from the cache, timed when they ran"
        print(f"\nspeed: the model gives {count} points in {model_seconds * 1e3:.1f} ms (fastest of {SPEED_REPEATS}), "
              f"ngspice took {ngspice_seconds:.1f} s of processor time for the same {count} runs ({how}), "
              f"{ngspice_seconds / model_seconds:,.0f} times longer", flush=True)
    return comparisons, stale


def drive_of(run, tables):
    """The model's drive for a run: the design's own, or its rails held with nothing returned where
    the bench holds them."""
    if not run.isolated:
        return None
    return held(run.design, run_tables(tables, run), run.point.vin, run.point.load)


def record(target=None, path=RECORD, design_path=RECORD_DESIGN, workers=None, tables_build=devices.BUILD):
    """The model beside every run of the open-loop record, printed, and the predictions."""
    from eskerpump import openloop
    from eskerpump import target as targets

    target = target or targets.load(targets.DEFAULT)
    point = designs.load(design_path, target)
    runs = openloop.read_runs(path)
    corner_names = sorted({corner for corner, _, _ in runs}, key=openloop.CORNERS.index)
    tables, _, _ = devices.load(point, corner_names, tables_build, workers=workers, others=False)
    predictions = openloop.predict(point, tables, runs, RECORD_LOAD, model.read_parasitics(), model.outlines(point),
                                   target.vout_v)
    print(f"\nthe model beside the open-loop record {shown(path)} (design point {shown(design_path)}, "
          f"{RECORD_LOAD * 1e3:g} mA), a miss past {TOLERANCE:.0%}", flush=True)
    print(f"{'corner':8} {'VIN':>4} {'drive':>5}  {'figure':15} {'record':>8} {'model':>8} {'model off':>9}")
    for prediction in predictions:
        mark = "  MISS" if prediction.missed else ""
        print(f"{prediction.corner:8} {prediction.vdd:4.1f} {prediction.drive:5d}  {prediction.figure:15} "
              f"{prediction.recorded:8.2f} {prediction.predicted:8.2f} {prediction.deviation:+9.1%}{mark}", flush=True)
    return predictions
