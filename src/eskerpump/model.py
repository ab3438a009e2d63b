"""Converter model"""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from eskerpump import devices
from eskerpump.target import read_toml


# The plan's VDRV and the clamp of VP above VIN (section "Gate drive")
VDRV_V = 1.2
VP_CLAMP_V = 1.3
# The plan's budget for the control, the VDRV regulator and the bias (section "Budgets")
CONTROL_ALLOWANCE_W = 0.10e-3
# Coulombs drawn from VIN for each coulomb that a rail delivers: VDRV is a linear
# regulator from VIN, VP comes from a VIN + VDRV pump, and VQ = VOUT + VIN from a
# bootstrap that VIN charges.
RAIL_COST = {"VIN": 1.0, "VDRV": 1.0, "VP": 2.0, "VQ": 1.0}
# Node that each rail is held against. VQ floats on VOUT, so the charge that a gate lets go
# into VOUT is the charge that VQ's bottom plate took from VOUT, and none of it is returned.
REFERENCE = {"VIN": "ground", "VDRV": "ground", "VP": "ground", "VQ": "VOUT"}
# A coulomb returned into VOUT saves half a coulomb from VIN in a 2:1 converter
VOUT_WORTH = 0.5
# Steps of the root finders for VOUT and t_OFF, and how close each must come
SOLVER_STEPS = 60
VOUT_TOLERANCE_V = 1e-7
T_OFF_TOLERANCE = 1e-9
# How far below the first estimate of VOUT its bracket starts
SETTLE_MARGIN_V = 0.02
# Doublings of t_OFF allowed while bracketing the loop's t_OFF
BRACKET_STEPS = 40
# Step of the climb above VIN/2 where returned gate charge lifts VOUT past it
CLIMB_STEP_V = 0.05
RIPPLE_POINTS = 400
# Part of S2's gate charge that its channel and overlap put into VOUT at turn-on: half the
# channel and one overlap by hand. S3's part comes back through its own channel at once,
# since its gate charge comes from a bootstrap on CB.
TURN_ON_SHARE = 0.5
SWITCHES = ("s1", "s2", "s3", "s4")
# Switches whose bootstraps a refill switch tops up, each with a driver of its own
REFILLED = ("s1", "s3")
# Part of t_ON, in ns, in which each refill stays shut: it opens once the state's switches have
# moved CT and CB and shuts before they let go, by the gate-drive bench's input timing
REFILL_SHUT_NS = {"s1": 2.1, "s3": 1.4}
# Rounds of the bootstraps' charge sharing, each reading the gate charge at the last droop, and
# how close two rounds must come
DROOP_ROUNDS = 30
DROOP_TOLERANCE_V = 1e-6
# The project's rating of hv devices (plan, section "Voltage ratings")
HV_RATING_V = 3.3
# VP is held to VIN until VOUT passes this (plan, section "Gate drive")
VP_RELEASE_V = 0.6
# Switches of each VP pump: two charge its capacitor to VDRV and two stack it on VIN
PUMP_SWITCHES = 4
# SPICE scale letters that the specification's loads use
SCALES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Drive:
    """Gate drive of one switch, from the plan's table in section "Gate drive"."""

    rail: str
    vgs_on: float
    vsb_on: float
    vds_off: float
    vsb_off: float
    returned: float

    @property
    def recovered(self):
        """Coulombs from VIN saved per coulomb of gate charge, by the part that ends in VOUT."""
        return self.returned * VOUT_WORTH


def returned(rail, into_vout):
    """Part of a gate's charge per turn-on that ends in VOUT.

    into_vout says whether the gate, or the bootstrap that the rail refills, lets its charge
    go into VOUT. All of it then counts from a ground-referenced rail and none from VQ."""
    if rail not in REFERENCE:
        raise ModelError(f"unknown rail {rail!r} (the model knows {', '.join(REFERENCE)})")
    return 1.0 if into_vout and REFERENCE[rail] == "ground" else 0.0


def drives(vin, vout, vdrv=VDRV_V):
    """The plan's drive of each switch at an input and output voltage."""
    vp = vin + min(vdrv, VP_CLAMP_V)
    bootstrap = vp - vout
    return {
        # S1: bootstrap recharged from VP while CT = VOUT, so the charge goes on into VOUT
        "s1": Drive("VP", bootstrap, vin, vin - vout, vout, returned("VP", True)),
        # S2: driver between VOUT and VP, discharging the gate into VOUT
        "s2": Drive("VP", vp - vout, vout, vin - vout, vout, returned("VP", True)),
        # S3: bootstrap recharged from VIN while CB = 0, so the charge goes to ground
        "s3": Drive("VIN", vin, vout, vout, 0.0, returned("VIN", False)),
        "s4": Drive("VDRV", vdrv, 0.0, vout, 0.0, returned("VDRV", False)),
    }


@dataclass(frozen=True)
class Estimate:
    """Drivers of a design point not sized yet, as the sizing rule bounds them.

    Each chain takes at most chain_share of its switch's gate charge. Each refill switch has
    time_constants of its own R C in t_ON, so its gate holds refill_seconds (on-resistance times
    gate capacitance, per um) times that ratio times the bootstrap's capacitance, and its inverter
    adds driver_share of that."""

    chain_share: float
    time_constants: float
    refill_seconds: float
    driver_share: float

    def refill_charge_c(self, boot_f, supply_v, t_on):
        gate = self.refill_seconds * self.time_constants / t_on * boot_f * supply_v
        return gate * (1 + self.driver_share)


@dataclass(frozen=True)
class Supply:
    """Each switch's drive after the bootstraps' and the pump's droop, and what each rail costs."""

    levels: dict
    charges: dict
    refill: dict
    droop: dict
    cost: dict
    pump_overhead_c: float
    drivers: dict = field(default_factory=dict)


def pump_overhead(stage, vin, delivered):
    """Charge per phase and period that a VP pump costs beyond the charge it delivers.

    The pump's capacitor, an hv PMOS capacitor charged to VDRV and stacked on VIN, sends its
    well's junction charge to the substrate over a swing of VIN, and its four switches, sized
    to settle the capacitor within t_ON + t_DEAD, take gate charge from VIN."""
    pump = stage.design.bootstraps_pf["pump"] * 1e-12
    plate = pump * stage.tables.bootstrap.plate_charge_c_per_f(VDRV_V, 0.0, vin)
    tables = stage.switch_tables("s4")
    resistance = (stage.t_on + stage.t_dead) / (4 * pump)
    width = tables.on_resistance_ohm_um(vin, 0.0) / resistance
    switches = PUMP_SWITCHES * width * tables.gate_charge_c_per_um(vin, 0.0, vin, 0.0)
    return plate + switches


@dataclass(frozen=True)
class Parasitics:
    """Bottom-plate capacitance of Metal5 to the substrate, from the kit's extraction rules."""

    area_f_per_um2: float
    edge_f_per_um: float
    source: str


def read_parasitics(path=None):
    """Metal5 area and edge capacitance to the substrate from the first style of the kit's Magic rules."""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise ModelError("PDK_ROOT is not set, so the kit's extraction rules cannot be read")
        path = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no extraction rules at {path}")
    text = path.read_text(errors="replace")
    area = re.search(r"^\s*defaultareacap\s+allm5\s+metal5\s+(\S+)\s*$", text, re.M)
    edge = re.search(r"^\s*defaultperimeter\s+allm5\s+metal5\s+(\S+)\s*$", text, re.M)
    if not area or not edge:
        raise ModelError(f"{path}: no defaultareacap or defaultperimeter line for Metal5")
    try:
        values = float(area.group(1)), float(edge.group(1))
    except ValueError:
        raise ModelError(f"{path}: Metal5 capacitance {area.group(1)!r}, {edge.group(1)!r} is not a number") from None
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ModelError(f"{path}: Metal5 capacitance {values} is not positive")
    # Magic gives aF/um2 and aF/um
    return Parasitics(values[0] * 1e-18, values[1] * 1e-18, str(path))


@dataclass
class Outlines:
    """Drawn outlines in um of the capacitor banks and of one switch each."""

    flying: tuple
    output: tuple
    switches: dict


def outlines(design):
    """Outlines as the layout generators draw them, from the kit's PCell geometry."""
    from eskerpump.layout import capbank, switch

    return Outlines(capbank.outline_um(design.flying), capbank.outline_um(design.output),
                    {name: switch.outline_um(design.switches[name]) for name in SWITCHES})


def areas(design, shapes):
    """MIM area and the area of the drawn parts, routing, drivers and control left out."""
    mim = sum(bank.units * bank.side_um**2 for bank in (design.flying, design.flying, design.output))
    banks = 2 * shapes.flying[0] * shapes.flying[1] + shapes.output[0] * shapes.output[1]
    switches = 2 * sum(width * height for width, height in shapes.switches.values())
    return {"mim_area_um2": mim, "bank_area_um2": banks, "switch_area_um2": switches,
            "total_area_um2": banks + switches}


def plate_f(parasitics, outline):
    """Bottom-plate capacitance of one flying bank to the substrate, from its outline in um."""
    width, height = outline
    return parasitics.area_f_per_um2 * width * height + parasitics.edge_f_per_um * 2 * (width + height)


def settled_fractions(t_on, tau_a, tau_b):
    """exp(-t_ON/tau) of the two states."""
    return math.exp(-t_on / tau_a), math.exp(-t_on / tau_b)


def ssl_full(t_on, flying):
    """Slow-limit output resistance of two phases at t_OFF = 0, Cf per phase."""
    return t_on / (4 * flying)


def fsl_full(resistance_a, resistance_b):
    """Fast-limit output resistance of two phases at t_OFF = 0."""
    return (resistance_a + resistance_b) / 4


def combined_full(ssl, fsl, share_a, t_on, flying):
    """R_eff,full of exponential charge transfer in both states, which tends to each limit.

    share_a is the part of the fast-limit resistance that lies in state A."""
    if not (math.isfinite(ssl) and math.isfinite(fsl) and ssl > 0 and fsl > 0 and 0 < share_a < 1):
        raise ModelError(f"R_SSL,full {ssl} ohm, R_FSL,full {fsl} ohm and the share {share_a} of state A "
                         f"must be positive numbers, the share below 1")
    tau_a = 4 * fsl * share_a * flying
    tau_b = 4 * fsl * (1 - share_a) * flying
    a, b = settled_fractions(t_on, tau_a, tau_b)
    return ssl * (1 - a * b) / ((1 - a) * (1 - b))


def scaled(r_full, t_on, t_off):
    """R_eff at t_OFF by the reference's relation (1 + t_OFF/t_ON) R_eff,full."""
    return (1 + t_off / t_on) * r_full


def ripple(charge, load, t_on, tau_a, tau_b, c_out, step=0.0):
    """Peak-to-peak output ripple when both phases deliver their packets in one t_ON, on a step
    of charge into Cout at its start."""
    times = np.linspace(0.0, t_on, RIPPLE_POINTS + 1)
    a, b = settled_fractions(t_on, tau_a, tau_b)
    delivered = charge * ((1 - np.exp(-times / tau_a)) / (1 - a) + (1 - np.exp(-times / tau_b)) / (1 - b))
    # Take the output just before the step as the period's zero, which t_OFF returns to
    path = step + delivered - load * times
    return (max(0.0, float(np.max(path))) - min(0.0, float(np.min(path)))) / c_out


@dataclass(frozen=True)
class Output:
    """Output voltage of the periodic steady state, and each flying capacitor's voltage as t_ON begins.

    series is the capacitor that enters state A, parallel the one that enters state B."""

    mean: float
    end_on: float
    low: float
    series: float = math.nan
    parallel: float = math.nan


def product(left, right):
    return [[left[row][0] * right[0][column] + left[row][1] * right[1][column] + left[row][2] * right[2][column]
             for column in range(3)] for row in range(3)]


def dot(row, vector):
    return row[0] * vector[0] + row[1] * vector[1] + row[2] * vector[2]


def solve3(matrix, vector):
    """Solution of a 3 x 3 system by Cramer's rule."""
    def determinant(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))

    whole = determinant(matrix)
    if not math.isfinite(whole) or whole == 0:
        raise ModelError("steady state: the periodic solution is not unique")
    found = []
    for column in range(3):
        replaced = [[vector[row] if k == column else matrix[row][k] for k in range(3)] for row in range(3)]
        found.append(determinant(replaced) / whole)
    return found


def growth(rate, time):
    """(exp(rate time) - 1) / rate, the integral of the exponential, and time at a rate of 0."""
    x = rate * time
    return time if abs(x) < 1e-12 else time * math.expm1(x) / x


def growth2(rate, time):
    """(exp(rate time) - 1 - rate time) / rate squared, the integral of growth, and time**2 / 2 at 0."""
    x = rate * time
    if abs(x) < 1e-3:
        return time**2 * (0.5 + x / 6 + x * x / 24 + x**3 / 120)
    return time**2 * (math.expm1(x) - x) / (x * x)


def matrix_function(function, system, square, rates, rows=(0, 1, 2)):
    """Rows of function(system) by Newton's divided differences on its eigenvalues 0, rates[0] and rates[1]."""
    first, second = rates
    value = function(0.0)
    d1 = (function(first) - value) / first
    d12 = (function(second) - function(first)) / (second - first)
    d2 = (d12 - d1) / second
    linear = d1 - d2 * first
    return {row: [(value if row == column else 0.0) + linear * system[row][column] + d2 * square[row][column]
                  for column in range(3)] for row in rows}


def steady_state(vin, load, t_on, t_off, r_a, r_b, flying, c_out):
    """VOUT of the linear two-phase stage in its periodic steady state, with a finite Cout.

    In t_ON one phase's Cf lies in series between VIN and VOUT through R_A and the other's
    in parallel with VOUT through R_B. In t_OFF only Cout holds VOUT. The phases then swap.
    As Cout grows the mean tends to VIN/2 - load R_eff of the off-time relation."""
    values = (vin, t_on, r_a, r_b, flying, c_out)
    if not all(math.isfinite(value) and value > 0 for value in values) or not (math.isfinite(t_off) and t_off >= 0):
        raise ModelError(f"steady state needs positive VIN, t_ON, R_A, R_B, Cf and Cout and t_OFF of at least 0, "
                         f"read {values} and {t_off}")
    if not math.isfinite(load):
        raise ModelError(f"steady state: load {load!r} A is not a number")
    # states: series Cf, parallel Cf and VOUT, with dx/dt = system x + drive in t_ON
    system = [
        [-1 / (r_a * flying), 0.0, -1 / (r_a * flying)],
        [0.0, -1 / (r_b * flying), 1 / (r_b * flying)],
        [-1 / (r_a * c_out), 1 / (r_b * c_out), -1 / (r_a * c_out) - 1 / (r_b * c_out)],
    ]
    drive = [vin / (r_a * flying), 0.0, vin / (r_a * c_out) - load / c_out]
    # The three capacitors share one charge that the stage cannot change, so one eigenvalue
    # is zero and the other two are the roots of a quadratic. An RC network keeps them real.
    trace = system[0][0] + system[1][1] + system[2][2]
    minors = (system[0][0] * system[1][1] - system[0][1] * system[1][0]
              + system[0][0] * system[2][2] - system[0][2] * system[2][0]
              + system[1][1] * system[2][2] - system[1][2] * system[2][1])
    discriminant = trace * trace - 4 * minors
    if discriminant < -1e-9 * trace * trace or minors <= 0:
        raise ModelError(f"steady state: the stage's eigenvalues are not real and negative (trace {trace:g}, "
                         f"minors {minors:g})")
    spread = math.sqrt(max(discriminant, 0.0))
    first, second = (trace - spread) / 2, (trace + spread) / 2
    # Part two equal eigenvalues by a hair, so that the divided differences stay finite
    if second - first < 1e-7 * abs(first):
        second = first * (1 - 1e-7)
    square = product(system, system)
    on = matrix_function(lambda rate: math.exp(rate * t_on), system, square, (first, second))
    once = matrix_function(lambda rate: growth(rate, t_on), system, square, (first, second))
    twice = matrix_function(lambda rate: growth2(rate, t_on), system, square, (first, second), rows=(2,))
    # x(t_ON) = on x0 + once drive, then Cout alone carries the load for t_OFF and the phases swap
    forced = [dot(once[row], drive) for row in range(3)]
    right = [forced[1], forced[0], forced[2] - load * t_off / c_out]
    left = [[(1.0 if row == column else 0.0) - on[source][column] for column in range(3)]
            for row, source in enumerate((1, 0, 2))]
    start = solve3(left, right)
    end_on = dot(on[2], start) + forced[2]
    area = dot(once[2], start) + dot(twice[2], drive)
    area += t_off * end_on - load * t_off**2 / (2 * c_out)
    return Output(area / (t_on + t_off), end_on, start[2], start[0], start[1])


def root(function, low, high, tolerance, what):
    """Root of a function that falls from above zero at low to below zero at high, by the Illinois method."""
    f_low, f_high = function(low), function(high)
    if not (f_low > 0 > f_high):
        raise ModelError(f"{what}: no root between {low:.6g} and {high:.6g} ({f_low:.3g}, {f_high:.3g})")
    side = 0
    for _ in range(SOLVER_STEPS):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        f_middle = function(middle)
        if f_middle > 0:
            low, f_low = middle, f_middle
            if side == 1:
                f_high /= 2
            side = 1
        else:
            high, f_high = middle, f_middle
            if side == -1:
                f_low /= 2
            side = -1
        if high - low < tolerance or f_middle == 0:
            return middle
    raise ModelError(f"{what}: no root to within {tolerance:g} after {SOLVER_STEPS} steps")


@dataclass
class Result:
    corner: str
    vin: float
    load: float
    terms: dict = field(default_factory=dict)

    def add(self, name, value):
        self.terms[name] = value


@dataclass(frozen=True)
class Limits:
    """Switch resistances and the two limit terms at one output voltage."""

    resistances: dict
    r_a: float
    r_b: float
    ssl: float
    fsl: float
    r_full: float


class Stage:
    """The two-phase stage of one design point at one corner, input voltage and load."""

    def __init__(self, design, tables, vin, load, drive=None, wide=False):
        self.design = design
        self.tables = tables
        self.vin = vin
        self.load = load
        self.drive = drive
        self.wide = wide
        self.t_on = design.t_on_ns * 1e-9
        self.t_dead = design.t_dead_ns * 1e-9
        self.flying = tables.mim.capacitance_f(design.flying.side_um, design.flying.units)
        self.c_out = tables.mim.capacitance_f(design.output.side_um, design.output.units)
        self.known = {}
        self.solved = {}
        self.supplies = {}
        self.last_droop = {"s1": 0.0, "s3": 0.0, "pump": 0.0, "refill_s1": 0.0, "refill_s3": 0.0}
        self.drivers = getattr(tables, "drivers", None) or {}
        self.estimate = None if self.drivers else getattr(tables, "estimate", None)

    def switch_tables(self, name):
        return self.tables.switches[devices.geometry(self.design.switches[name])]

    def parts(self, name, drawn=False):
        """(geometry, width) of each segment of a switch that conducts, or that is drawn."""
        switch = self.design.switches[name]
        found = [(devices.geometry(switch), switch.width_um)]
        if switch.segmented and (self.wide or drawn):
            found.append((devices.wide_geometry(switch), switch.wide_width_um))
        return found

    def width(self, name):
        """Width that conducts and takes gate charge, the wide segment's too while it is on."""
        return sum(width for _, width in self.parts(name))

    def resistance(self, name, vgs, vsb):
        conductance = sum(width / self.tables.switches[shape].on_resistance_ohm_um(vgs, vsb)
                          for shape, width in self.parts(name))
        return 1 / conductance if conductance > 0 else math.inf

    def charges_at(self, levels):
        charges = {}
        for name in SWITCHES:
            d = levels[name]
            charges[name] = sum(self.tables.switches[shape].gate_charge_c_per_um(d.vgs_on, d.vsb_on, d.vds_off,
                                                                                 d.vsb_off) * width
                                for shape, width in self.parts(name))
        return charges

    def driver_charges(self, levels, charges):
        """Charge per turn-on that each switch's drivers draw beyond its gate, the refill's driver too."""
        found = {}
        if self.estimate is not None:
            for name in SWITCHES:
                found[name] = self.estimate.chain_share * charges[name]
                if name in REFILLED:
                    boot = self.design.bootstraps_pf[name] * 1e-12
                    found[name] += self.estimate.refill_charge_c(boot, levels[name].vgs_on, self.t_on)
            return found
        for name in SWITCHES:
            keys = [name] + ([f"{name}w"] if self.wide and self.design.switches[name].segmented else [])
            if name in REFILLED:
                keys.append(f"refill_{name}")
            missing = [key for key in keys if key not in self.drivers]
            if missing:
                raise ModelError(f"{self.tables.corner}: no overhead table of driver {', '.join(missing)}")
            # A refill switch's gate is the refill driver's own load
            found[name] = sum(self.drivers[key].charge_c(levels[name].vgs_on, load=key.startswith("refill"))
                              for key in keys)
        return found

    def refill_drop(self, name, vgs, deficit):
        """Voltage that a bootstrap stays short of its rail after its refill switch has been open.

        The switch is open for t_ON less REFILL_SHUT_NS and recovers the deficit d + D of each
        turn-on with time constant R C, so the drop d that it leaves solves
        (d + D) exp(-t_open / R C) = d."""
        t_open = self.t_on - REFILL_SHUT_NS[name] * 1e-9
        if t_open <= 0:
            raise ModelError(f"t_ON {self.t_on * 1e9:.3g} ns leaves {name.upper()}'s refill no time open")
        if self.estimate is not None:
            decay = math.exp(-self.estimate.time_constants * t_open / self.t_on)
        else:
            refill = self.design.refills[name]
            tables = self.tables.others["sg13_hv_pmos"]
            resistance = tables.on_resistance_ohm_um(vgs, 0.0) / refill.switch.width_um
            boot = self.design.bootstraps_pf[name] * 1e-12
            decay = math.exp(-t_open / (resistance * boot))
        return deficit * decay / (1 - decay)

    def junction(self, name, terminal, low, high):
        """Junction charge of a switch node over a swing, idle wide segments included."""
        return sum(self.tables.junctions[shape].charge_c_per_um(terminal, low, high) * width
                   for shape, width in self.parts(name, drawn=True))

    def supply(self, vout):
        """Drive of each switch from the design's rails, after the bootstraps and the pump share charge."""
        if vout in self.supplies:
            return self.supplies[vout]
        vin, rails = self.vin, self.design.rails
        if self.drive is not None:
            levels = self.drive(vin, vout)
            found = Supply(levels, self.charges_at(levels), {}, {}, dict(RAIL_COST), 0.0)
            self.supplies[vout] = found
            return found
        boot = {name: value * 1e-12 for name, value in self.design.bootstraps_pf.items()}
        pumped = self.design.pumped
        # Start from the last output's droop, which the root finders' next output barely moves
        droop = dict(self.last_droop)
        real = bool(self.drivers) or self.estimate is not None
        for _ in range(DROOP_ROUNDS):
            vp = vin + min(VDRV_V, VP_CLAMP_V) - droop["pump"]
            # VQ - VOUT is the other phase's S3 bootstrap, on CB = VOUT while this phase is in state B
            vq = vin - droop["refill_s3"] - droop["s3"]
            above = {"VIN": vin - vout, "VP": vp - vout, "VQ": vq}
            refill = {"s1": above[rails["s1_refill"]], "s3": vin}
            levels = {
                "s1": Drive(rails["s1_refill"], refill["s1"] - droop["refill_s1"] - droop["s1"], vin, vin - vout,
                            vout, returned(rails["s1_refill"], True)),
                "s2": Drive(rails["s2"], above[rails["s2"]], vout, vin - vout, vout, returned(rails["s2"], True)),
                "s3": Drive("VIN", vin - droop["refill_s3"] - droop["s3"], vout, vout, 0.0, returned("VIN", False)),
                "s4": Drive(rails["s4"], VDRV_V if rails["s4"] == "VDRV" else vin, 0.0, vout, 0.0,
                            returned(rails["s4"], False)),
            }
            charges = self.charges_at(levels)
            drivers = self.driver_charges(levels, charges) if real else {name: 0.0 for name in SWITCHES}
            taken = {name: charges[name] + drivers[name] for name in SWITCHES}
            drawn = {rail: sum(taken[name] for name, key in (("s2", "s2"), ("s1", "s1_refill"))
                               if rails[key] == rail) for rail in ("VP", "VQ")}
            shared = {"s1": taken["s1"] / boot["s1"], "s3": (taken["s3"] + drawn["VQ"]) / boot["s3"],
                      "pump": drawn["VP"] / boot["pump"] if pumped else 0.0, "refill_s1": 0.0, "refill_s3": 0.0}
            if real:
                shared["refill_s3"] = self.refill_drop("s3", vin, shared["s3"])
                shared["refill_s1"] = self.refill_drop("s1", refill["s1"], shared["s1"])
            if max(abs(shared[key] - droop[key]) for key in droop) < DROOP_TOLERANCE_V:
                break
            droop = shared
        else:
            raise ModelError(f"{self.tables.corner}: the bootstraps' droop does not settle in {DROOP_ROUNDS} rounds "
                             f"({', '.join(f'{key} {value:.3g} V' for key, value in shared.items())}), since a "
                             f"gate takes more charge per volt than its bootstrap holds")
        cost = dict(RAIL_COST)
        overhead = 0.0
        if pumped:
            overhead = pump_overhead(self, vin, drawn["VP"])
            cost["VP"] = RAIL_COST["VP"] + overhead / drawn["VP"]
        found = Supply(levels, charges, refill, droop, cost, overhead, drivers)
        self.supplies[vout] = found
        self.last_droop = droop
        return found

    def levels(self, vout):
        return self.supply(vout).levels

    def limits(self, vout):
        """Resistances and limit terms, with S1's and S2's drive read at this output."""
        if vout in self.known:
            return self.known[vout]
        levels = self.levels(vout)
        r = {name: self.resistance(name, levels[name].vgs_on, levels[name].vsb_on) for name in SWITCHES}
        r_a, r_b = r["s1"] + r["s3"], r["s2"] + r["s4"]
        ssl = ssl_full(self.t_on, self.flying)
        fsl = fsl_full(r_a, r_b)
        r_full = combined_full(ssl, fsl, r_a / (r_a + r_b), self.t_on, self.flying)
        if not math.isfinite(r_full) or r_full <= 0:
            raise ModelError(f"{self.tables.corner}: R_eff,full {r_full} ohm is not a positive number")
        self.known.clear()
        self.known[vout] = Limits(r, r_a, r_b, ssl, fsl, r_full)
        return self.known[vout]

    def gate_charges(self, vout):
        """Charge of each switch's gate per turn-on, in C."""
        return self.supply(vout).charges

    def rate(self, t_off):
        return 1 / (2 * (self.t_on + t_off))

    def returned_current(self, vout, t_off):
        """Gate current that ends in VOUT, two turn-ons of each switch per period."""
        levels = self.levels(vout)
        if not any(levels[name].returned for name in SWITCHES):
            return 0.0
        charges = self.gate_charges(vout)
        return sum(2 * charges[name] * self.rate(t_off) * levels[name].returned for name in SWITCHES)

    def output(self, vout, t_off):
        """Steady state of the stage with S1's and S2's drive read at vout."""
        if (vout, t_off) in self.solved:
            return self.solved[(vout, t_off)]
        limits = self.limits(vout)
        # Take Cf and R_A + R_B back from the two limit terms, so that the solution rests on them
        share = limits.r_a / (limits.r_a + limits.r_b)
        found = steady_state(self.vin, self.load - self.returned_current(vout, t_off), self.t_on, t_off,
                             4 * limits.fsl * share, 4 * limits.fsl * (1 - share), self.t_on / (4 * limits.ssl),
                             self.c_out)
        self.solved[(vout, t_off)] = found
        return found

    def lowest(self):
        """Lowest output at which S1's and S2's drive, VP - VOUT, stays inside the tables."""
        reach = min(self.switch_tables(name).gates[-1] for name in SWITCHES)
        highest = self.vin + min(VDRV_V, VP_CLAMP_V)
        return max(0.0, highest - reach)

    def settle(self, t_off, high):
        """VOUT that the stage reaches at a fixed t_OFF, where the drive of S1 and S2 follows VOUT.

        The root lies below high unless the gate charge returned into VOUT exceeds the load,
        and then above VIN/2, so the search climbs from high towards VIN."""
        what = (f"{self.tables.corner}: VOUT at {self.load * 1e3:g} mA, VIN {self.vin:g} V "
                f"and t_OFF {t_off * 1e9:.4g} ns")

        def excess(v):
            return self.output(v, t_off).mean - v

        low = self.lowest()
        while excess(high) >= 0:
            if high >= self.vin - CLIMB_STEP_V / 2:
                back = self.returned_current(high, t_off)
                raise ModelError(f"{what}: no steady state below VIN, since the gate charge returned into VOUT, "
                                 f"{back * 1e3:.3g} mA at {high:.3g} V, exceeds the load")
            low, high = high, min(self.vin, high + CLIMB_STEP_V)
        # Narrow the bracket to just below the output that the top of it gives, where the root
        # lies unless the drive changes steeply with VOUT
        near = min(high, self.output(high, t_off).mean) - SETTLE_MARGIN_V
        if near > low and excess(near) > 0:
            low = near
        elif not excess(low) > 0:
            raise ModelError(f"{what}: the stage falls below {low:.3g} V, where S1's and S2's drive "
                             f"VP - VOUT leaves the device tables")
        return root(excess, low, high, VOUT_TOLERANCE_V, what)

    def loop(self, vout_target):
        """t_OFF, VOUT and whether the loop sits at t_DEAD, for the loop holding vout_target."""
        if self.output(vout_target, self.t_dead).mean < vout_target:
            return self.t_dead, self.settle(self.t_dead, vout_target), True

        # The mean output falls as t_OFF grows, so double t_OFF until it lies below the target
        def short_of(t_trial):
            return self.output(vout_target, t_trial).mean - vout_target

        high = self.t_on
        for _ in range(BRACKET_STEPS):
            if short_of(high) < 0:
                break
            high *= 2
        else:
            raise ModelError(f"{self.tables.corner}: VOUT stays above {vout_target:g} V at t_OFF {high * 1e9:g} ns")
        t_off = root(short_of, self.t_dead, high, T_OFF_TOLERANCE * self.t_on,
                     f"{self.tables.corner}: t_OFF at {self.load * 1e3:g} mA and VIN {self.vin:g} V")
        return t_off, vout_target, False


def operating_point(stage, vout_target, t_off):
    """t_OFF, VOUT and the floor flag, from the loop or at a fixed t_OFF."""
    if t_off is None:
        return stage.loop(vout_target)
    if not (math.isfinite(t_off) and t_off >= 0):
        raise ModelError(f"t_OFF {t_off!r} s must be a number of at least 0")
    return t_off, stage.settle(t_off, stage.vin / 2), False


def resistance_terms(result, stage, vout, t_off, floor):
    limits = stage.limits(vout)
    final = stage.output(vout, t_off)
    result.add("c_flying_pf", stage.flying * 1e12)
    result.add("c_output_pf", stage.c_out * 1e12)
    for name in SWITCHES:
        result.add(f"r_{name}_ohm", limits.resistances[name])
    result.add("tau_a_ns", limits.r_a * stage.flying * 1e9)
    result.add("tau_b_ns", limits.r_b * stage.flying * 1e9)
    result.add("r_ssl_full_ohm", limits.ssl)
    result.add("r_fsl_full_ohm", limits.fsl)
    result.add("r_full_ohm", limits.r_full)
    result.add("r_dead_ohm", (stage.vin / 2 - stage.output(vout, stage.t_dead).mean) / stage.load)
    result.add("t_off_ns", t_off * 1e9)
    result.add("on_floor", 1.0 if floor else 0.0)
    result.add("vout_v", vout)
    result.add("vout_low_v", final.low)
    result.add("i_return_ua", stage.returned_current(vout, t_off) * 1e6)
    result.add("r_eff_ohm", (stage.vin / 2 - final.mean) / stage.load)
    result.add("r_ssl_ohm", scaled(limits.ssl, stage.t_on, t_off))
    result.add("r_fsl_ohm", scaled(limits.fsl, stage.t_on, t_off))
    result.add("rate_mhz", stage.rate(t_off) * 1e-6)


def ripple_terms(result, stage, vout, t_off):
    limits = stage.limits(vout)
    tau_a, tau_b = limits.r_a * stage.flying, limits.r_b * stage.flying
    s2 = stage.gate_charges(vout)["s2"]
    drive = stage.levels(vout)["s2"]
    # Size the packets by charge balance. Every charge that reaches VOUT in a half period passes
    # the channels in t_ON, S1's gate charge too, except what S2's driver lets go into VOUT at
    # turn-off, after the peak.
    packet = (stage.load * (stage.t_on + t_off) - drive.returned * s2) / 2
    # At turn-on S2's channel and overlap put their part into VOUT at once, and a rail that
    # floats on VOUT takes the whole gate charge from it
    step = TURN_ON_SHARE * s2 - (s2 if REFERENCE[drive.rail] == "VOUT" else 0.0)
    result.add("q_turn_on_pc", step * 1e12)
    result.add("ripple_mv", ripple(packet, stage.load, stage.t_on, tau_a, tau_b, stage.c_out, step) * 1e3)


def loss_terms(result, stage, parasitics, shapes, vout, t_off, control=CONTROL_ALLOWANCE_W):
    vin, load, rate = stage.vin, stage.load, stage.rate(t_off)

    # gate charge and its cost at the rail
    supply = stage.supply(vout)
    levels, charges = supply.levels, supply.charges
    gate_power, driver_power = {}, {}
    for name in SWITCHES:
        d = levels[name]
        result.add(f"q_{name}_pc", charges[name] * 1e12)
        gate_power[name] = 2 * charges[name] * rate * vin * (supply.cost[d.rail] - d.recovered)
        # A driver's own charge leaves by the domain's low side, as its gate's does
        driver = supply.drivers.get(name, 0.0)
        result.add(f"q_driver_{name}_pc", driver * 1e12)
        driver_power[name] = 2 * driver * rate * vin * (supply.cost[d.rail] - d.recovered)

    # junctions of the switch nodes, idle wide segments included
    top_node = stage.junction("s1", "source", vout, vin) + stage.junction("s2", "drain", vout, vin)
    bottom_node = stage.junction("s3", "drain", 0.0, vout) + stage.junction("s4", "drain", 0.0, vout)

    # bootstrap wells riding on CT and CB
    top_plate = bottom_plate = 0.0
    if stage.drive is None:
        boot = stage.tables.bootstrap
        top_plate = (stage.design.bootstraps_pf["s1"] * 1e-12
                     * boot.plate_charge_c_per_f(levels["s1"].vgs_on, vout, vin))
        bottom_plate = (stage.design.bootstraps_pf["s3"] * 1e-12
                        * boot.plate_charge_c_per_f(levels["s3"].vgs_on, 0.0, vout))
    plate = plate_f(parasitics, shapes.flying)

    # power
    p_out = vout * load
    p_conduction = load * (vin / 2 - vout)
    p_junction = rate * vin * (top_node + bottom_node)
    p_bootstrap = rate * vin * (top_plate + bottom_plate)
    p_bottom = rate * vin * plate * vout
    p_gate = sum(gate_power.values())
    p_driver = sum(driver_power.values())
    p_in = vin * load / 2 + p_junction + p_bootstrap + p_bottom + p_gate + p_driver + control
    result.add("p_conduction_uw", p_conduction * 1e6)
    for name in SWITCHES:
        result.add(f"p_gate_{name}_uw", gate_power[name] * 1e6)
        result.add(f"p_driver_{name}_uw", driver_power[name] * 1e6)
    result.add("p_pump_uw", 2 * rate * vin * supply.pump_overhead_c * 1e6)
    result.add("p_junction_uw", p_junction * 1e6)
    result.add("p_bootstrap_plate_uw", p_bootstrap * 1e6)
    result.add("p_bottom_plate_uw", p_bottom * 1e6)
    result.add("p_control_uw", control * 1e6)
    result.add("p_out_uw", p_out * 1e6)
    result.add("p_in_uw", p_in * 1e6)
    result.add("efficiency_pct", 100 * p_out / p_in)


def drive_terms(result, stage, vout):
    supply = stage.supply(vout)
    for name in SWITCHES:
        result.add(f"v_{name}_drive_v", supply.levels[name].vgs_on)
    result.add("droop_s1_mv", supply.droop.get("s1", 0.0) * 1e3)
    result.add("droop_s3_mv", supply.droop.get("s3", 0.0) * 1e3)
    result.add("refill_drop_s1_mv", supply.droop.get("refill_s1", 0.0) * 1e3)
    result.add("refill_drop_s3_mv", supply.droop.get("refill_s3", 0.0) * 1e3)
    result.add("wide_on", 1.0 if stage.wide else 0.0)


def evaluate(design, tables, vin, load, vout_target, parasitics, shapes, t_off=None, drive=None, wide=None,
             control=CONTROL_ALLOWANCE_W):
    """Every term of the model at one corner, input voltage and load.

    Without t_off the loop sets t_OFF to hold vout_target, and a design with wide segments adds
    them where the narrow ones alone leave the loop on its t_DEAD floor. With t_off in seconds
    the stage runs open-loop at that t_OFF, with the wide segments on only at t_DEAD unless wide
    says otherwise.
    drive(vin, vout) gives each switch's Drive from ideal rails, in place of the design's own."""
    if wide is None:
        wide = design.segmented and t_off is not None and t_off <= design.t_dead_ns * 1e-9 * (1 + 1e-9)
    stage = Stage(design, tables, vin, load, drive, wide)
    t_off, vout, floor = operating_point(stage, vout_target, t_off)
    if floor and design.segmented and not stage.wide:
        stage = Stage(design, tables, vin, load, drive, True)
        t_off, vout, floor = operating_point(stage, vout_target, None)
    result = Result(tables.corner, vin, load)
    resistance_terms(result, stage, vout, t_off, floor)
    ripple_terms(result, stage, vout, t_off)
    loss_terms(result, stage, parasitics, shapes, vout, t_off, control)
    drive_terms(result, stage, vout)
    return result


def worst(values, sense):
    """Corner and value of the worst of {corner: value}; sense 'max' takes the largest."""
    if not values:
        raise ModelError("no values to pick the worst from")
    if sense not in ("max", "min"):
        raise ModelError(f"sense {sense!r} is neither max nor min")
    for corner_name, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"{corner_name}: value {value!r} is not a number")
    pick = max if sense == "max" else min
    name = pick(values, key=lambda key: values[key])
    return name, values[name]


# Terms as printed: name, unit, description, and the sense of the worst where it has one
TERMS = (
    ("c_flying_pf", "pF", "flying capacitance per phase", "min"),
    ("c_output_pf", "pF", "output capacitance", "min"),
    ("r_s1_ohm", "ohm", "S1 on-resistance", "max"),
    ("r_s2_ohm", "ohm", "S2 on-resistance", "max"),
    ("r_s3_ohm", "ohm", "S3 on-resistance", "max"),
    ("r_s4_ohm", "ohm", "S4 on-resistance", "max"),
    ("tau_a_ns", "ns", "settling time constant, state A", "max"),
    ("tau_b_ns", "ns", "settling time constant, state B", "max"),
    ("r_ssl_full_ohm", "ohm", "slow-limit R at t_OFF = 0", "max"),
    ("r_fsl_full_ohm", "ohm", "fast-limit R at t_OFF = 0", "max"),
    ("r_full_ohm", "ohm", "R_eff,full", "max"),
    ("r_dead_ohm", "ohm", "R_eff at t_OFF = t_DEAD, finite Cout", "max"),
    ("t_off_ns", "ns", "t_OFF of the loop", None),
    ("on_floor", "", "1 where the loop sits at t_DEAD", "max"),
    ("vout_v", "V", "output voltage, mean", "min"),
    ("vout_low_v", "V", "output voltage at the end of t_OFF", "min"),
    ("i_return_ua", "uA", "gate current returned into VOUT", None),
    ("r_eff_ohm", "ohm", "R_eff at the loop's t_OFF, finite Cout", None),
    ("r_ssl_ohm", "ohm", "slow-limit R at the loop's t_OFF", None),
    ("r_fsl_ohm", "ohm", "fast-limit R at the loop's t_OFF", None),
    ("rate_mhz", "MHz", "switching rate 1/T", "max"),
    ("q_turn_on_pc", "pC", "S2's charge into VOUT at turn-on", None),
    ("ripple_mv", "mV", "output ripple, peak to peak", "max"),
    ("q_s1_pc", "pC", "S1 gate charge per turn-on", "max"),
    ("q_s2_pc", "pC", "S2 gate charge per turn-on", "max"),
    ("q_s3_pc", "pC", "S3 gate charge per turn-on", "max"),
    ("q_s4_pc", "pC", "S4 gate charge per turn-on", "max"),
    ("p_conduction_uw", "uW", "conduction loss I (VIN/2 - VOUT)", "max"),
    ("p_gate_s1_uw", "uW", "S1 gate loss at its refill rail, less VOUT's return", "max"),
    ("p_gate_s2_uw", "uW", "S2 gate loss at its rail, less VOUT's return", "max"),
    ("p_gate_s3_uw", "uW", "S3 gate loss, from VIN", "max"),
    ("p_gate_s4_uw", "uW", "S4 gate loss at its rail", "max"),
    ("q_driver_s1_pc", "pC", "S1's drivers and its refill's driver, charge per turn-on beyond the gate", ""),
    ("q_driver_s2_pc", "pC", "S2's drivers, charge per turn-on beyond the gate", ""),
    ("q_driver_s3_pc", "pC", "S3's drivers and its refill's driver, charge per turn-on beyond the gate", ""),
    ("q_driver_s4_pc", "pC", "S4's drivers, charge per turn-on beyond the gate", ""),
    ("p_driver_s1_uw", "uW", "S1's drivers at S1's rail, less VOUT's return", "max"),
    ("p_driver_s2_uw", "uW", "S2's drivers at S2's rail, less VOUT's return", "max"),
    ("p_driver_s3_uw", "uW", "S3's drivers, from VIN", "max"),
    ("p_driver_s4_uw", "uW", "S4's drivers at S4's rail", "max"),
    ("p_pump_uw", "uW", "VP pump's plate and switch charge", "max"),
    ("p_junction_uw", "uW", "junction loss of CT and CB", "max"),
    ("p_bootstrap_plate_uw", "uW", "bootstrap well charge on CT and CB", "max"),
    ("p_bottom_plate_uw", "uW", "bottom-plate loss", "max"),
    ("p_control_uw", "uW", "control allowance (plan, Budgets)", None),
    ("p_out_uw", "uW", "output power", None),
    ("p_in_uw", "uW", "input power", "max"),
    ("efficiency_pct", "%", "efficiency", "min"),
    ("v_s1_drive_v", "V", "S1 drive after its bootstrap's droop", "min"),
    ("v_s2_drive_v", "V", "S2 drive", "min"),
    ("v_s3_drive_v", "V", "S3 drive after its bootstrap's droop", "min"),
    ("v_s4_drive_v", "V", "S4 drive", "min"),
    ("droop_s1_mv", "mV", "S1 bootstrap droop", "max"),
    ("droop_s3_mv", "mV", "S3 bootstrap droop, VQ's load included", "max"),
    ("refill_drop_s1_mv", "mV", "S1's bootstrap short of its rail after its refill switch", "max"),
    ("refill_drop_s3_mv", "mV", "S3's bootstrap short of VIN after its refill switch", "max"),
    ("wide_on", "", "1 where the wide segments are on", "max"),
)


def value_text(value, unit=""):
    if unit == "V":
        return f"{value:.3f}"
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 1000:
        return f"{value:,.0f}"
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.3g}" if magnitude < 10 else f"{value:.2f}"
    return f"{value:.3g}"


def table(results, corner_names):
    """Text table of the terms at one operating point, one column per corner and the worst."""
    rows = [["term", "unit", *corner_names, "worst"]]
    for name, unit, description, sense in TERMS:
        values = {corner_name: results[corner_name].terms[name] for corner_name in corner_names}
        if sense:
            worst_corner, worst_value = worst(values, sense)
            worst_text = f"{value_text(worst_value, unit)} {worst_corner}"
        else:
            worst_text = ""
        rows.append([name, unit, *(value_text(values[c], unit) for c in corner_names), worst_text])
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    lines = []
    for number, row in enumerate(rows):
        cells = [row[0].ljust(widths[0]), row[1].ljust(widths[1])]
        cells += [cell.rjust(width) for cell, width in zip(row[2:-1], widths[2:-1])]
        cells.append(row[-1].ljust(widths[-1]))
        lines.append("  ".join(cells).rstrip())
        if number == 0:
            lines.append("  ".join("-" * width for width in widths))
    return "\n".join(lines)


def spice_number(text, where):
    match = re.fullmatch(r"\s*([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?)([a-z]?)\s*", str(text))
    if not match or match.group(2) not in SCALES:
        raise ModelError(f"{where}: {text!r} is not a number with an optional scale letter m, u or n")
    return float(match.group(1)) * SCALES[match.group(2)]


def operating_points(limits=devices.LIMITS):
    """(rows, VIN, load) of every load-bench row of the converter in the specification, in its order."""
    data = read_toml(limits, ModelError, "limits")
    points = {}
    for row in data.get("spec", []):
        at = row.get("at", {})
        if row.get("cell") != "esk_conv" or not str(row.get("figure", "")).startswith("load."):
            continue
        if "vdd" not in at or "iload" not in at:
            raise ModelError(f"limits {limits}: row {row.get('name')} gives no vdd or iload")
        vdds = at["vdd"] if isinstance(at["vdd"], list) else [at["vdd"]]
        load = spice_number(at["iload"], f"limits {limits}, row {row.get('name')}, iload")
        for vdd in vdds:
            vin = spice_number(vdd, f"limits {limits}, row {row.get('name')}, vdd")
            points.setdefault((vin, load), []).append(row["name"])
    if not points:
        raise ModelError(f"limits {limits}: no load-bench rows of esk_conv")
    return tuple((", ".join(names), vin, load) for (vin, load), names in points.items())


def run(design, target, corner_tables, parasitics=None, shapes=None, points=None):
    """Model results at every operating point and corner: {(row, vin, load): {corner: Result}}."""
    points = points or operating_points()
    parasitics = parasitics or read_parasitics()
    shapes = shapes or outlines(design)
    results = {}
    for row, vin, load in points:
        results[(row, vin, load)] = {
            name: evaluate(design, tables, vin, load, target.vout_v, parasitics, shapes)
            for name, tables in corner_tables.items()
        }
    return results

