"""Converter sizing"""

import dataclasses
import math
import multiprocessing
import time
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import differential_evolution

from eskerpump import devices, drivers, model
from eskerpump.design import Design, DesignError, Switch, capbank, check_mim
from eskerpump.model import ModelError
from eskerpump.target import shown
from eskerpump.units import number

SEED = 1
GENERATIONS = 24
# Members of the population per variable
POPULATION = 5
FINGER_UM = 20.0
LENGTH_UM = 0.45
UNIT_SIDE_UM = 75.0
# The phase's layout draws switches of two fingers or more. A wide segment's count below two
# stands for no wide segment.
NARROW_FINGERS = (2, 8)
WIDE_FINGERS = (0, 12)
FEWEST_FINGERS = 2
RAIL_CHOICES = {"s2": ("VIN", "VP", "VQ"), "s1_refill": ("VP", "VQ"), "s4": ("VDRV", "VIN")}
# Bootstrap capacitance in units of the gate charge it supplies per volt of VIN
BOOTSTRAP_RATIO = (2.0, 30.0)
FLYING_PF = (8.0, 20.0)
T_ON_NS = (2.5, 4.0)
T_DEAD_NS = (0.3, 0.6)
# Worst ripple error of the model against ngspice at the design point's five corners at VIN 2.6 V
# and 1.5 mA (-4.2 % at ss_hot, make check-model on the optimiser's point with the bench's wells),
# within the 5 % that lets the sizing hold ripple to the specification's 60 mV less that error
# instead of the 45 mV guard
RIPPLE_AGREEMENT = 0.042
RIPPLE_AGREED = 0.05
RIPPLE_LIMIT_MV = 60.0
FLOOR_CORNERS = ("ss_cold", "ss_hot")
# Least supply of an hv driver's domain at the floor. Below it the taper-14 chain's overhead
# passes a fifth of its switch's gate charge at ss_hot (0.199 at 1.6 V, 0.231 at 1.4 V) and at
# 1.2 V the gate does not finish its fall in t_ON, by S2's chain in the chain bench
# (tests/cases/drivers/taper.py --chain s2 --supply ...).
DRIVER_SUPPLY_MIN_V = 1.6
DRIVEN = ("s1", "s2", "s3")
# Margin of the wide segment's release above the t_OFF where it would just rejoin
HYSTERESIS = 1.25
# Margin of the VCO's longest t_OFF above the loop's at the lightest load
T_OFF_MAX_MARGIN = 1.5
INFEASIBLE = 100.0
UNSOLVED = 1e4
# Capacitance steps in which the design point is written
STEP_PF = 0.1


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    integer: bool


def variables(segments=True):
    found = [Variable(f"{name}_narrow", *NARROW_FINGERS, True) for name in ("s1", "s2", "s3", "s4")]
    wide = WIDE_FINGERS if segments else (0, 0)
    found += [Variable(f"{name}_wide", *wide, True) for name in ("s1", "s2", "s3", "s4")]
    found += [Variable(f"rail_{key}", 0, len(choices) - 1, True) for key, choices in RAIL_CHOICES.items()]
    found += [Variable("bootstrap_s1", *BOOTSTRAP_RATIO, False), Variable("bootstrap_s3", *BOOTSTRAP_RATIO, False),
              Variable("bootstrap_pump", *BOOTSTRAP_RATIO, False), Variable("flying_pf", *FLYING_PF, False),
              Variable("t_on_ns", *T_ON_NS, False), Variable("t_dead_ns", *T_DEAD_NS, False)]
    return found


@dataclass(frozen=True)
class Rows:
    """Operating points and limits of the sizing, from the target and the specification."""

    efficiency: tuple
    floor: tuple
    ripple: tuple
    light: tuple
    lightest: tuple
    r_dead_max_ohm: float
    ripple_max_mv: float
    vout_v: float
    mim_area_max_um2: float
    control_budget_w: float
    control_target_w: float


def ripple_limit(target, agreement=RIPPLE_AGREEMENT):
    """The 60 mV row less the model's measured error while that is within 5 %, else the guard."""
    if agreement is None or not agreement <= RIPPLE_AGREED:
        return target.ripple_guard_mv
    return RIPPLE_LIMIT_MV / (1 + agreement)


def rows(target, agreement=RIPPLE_AGREEMENT):
    loads = {}
    for name, vin, load in model.operating_points():
        for row in name.split(", "):
            if row == "efficiency":
                loads["efficiency"] = load
            elif row == "efficiency_light":
                loads["light"] = load
    if set(loads) != {"efficiency", "light"}:
        raise SizingError("the specification has no efficiency or efficiency_light row of the load bench")
    heavy = target.load_maximum_ma * 1e-3
    return Rows((target.vin_nominal_v, loads["efficiency"]), (target.vin_minimum_v, heavy),
                (target.vin_maximum_v, heavy), (target.vin_nominal_v, loads["light"]),
                (target.vin_maximum_v, target.load_minimum_ma * 1e-3), target.r_dead_max_ohm,
                ripple_limit(target, agreement), target.vout_v, target.mim_area_max_um2,
                target.control_budget_mw * 1e-3, target.control_target_mw * 1e-3)


def shapes_searched():
    """Every switch geometry the search can draw, narrow and wide segments alike."""
    top = max(NARROW_FINGERS[1], WIDE_FINGERS[1])
    return [(fingers * FINGER_UM, fingers, LENGTH_UM) for fingers in range(1, top + 1)]


def rounded(value, step=STEP_PF):
    return max(step, round(value / step) * step)


def output_bank(flying, mim_max_um2):
    """The largest output bank that the MIM rule leaves beside both flying banks."""
    left = mim_max_um2 - 2 * flying.area_um2
    if left <= 0:
        raise SizingError(f"the flying banks alone take {number(2 * flying.area_um2)} um2 of the "
                          f"{number(mim_max_um2)} um2 MIM limit")
    capacitance = math.floor(left * 1.5e-3 / STEP_PF) * STEP_PF
    while capacitance > 0:
        bank = capbank("output", capacitance, UNIT_SIDE_UM)
        if bank.area_um2 <= left:
            return bank
        capacitance -= STEP_PF
    raise SizingError("no output bank fits under the MIM limit")


def decode(x, tables, rows_, path=Path("designs/esk_conv.toml")):
    """Design point of one vector of the search."""
    values = {variable.name: value for variable, value in zip(variables(), x)}
    switches = {}
    for name in ("s1", "s2", "s3", "s4"):
        narrow, wide = int(round(values[f"{name}_narrow"])), int(round(values[f"{name}_wide"]))
        wide = wide if wide >= FEWEST_FINGERS else 0
        switches[name] = Switch(narrow * FINGER_UM, LENGTH_UM, FINGER_UM, narrow, wide * FINGER_UM, wide)
    rails = {key: choices[int(round(values[f"rail_{key}"]))] for key, choices in RAIL_CHOICES.items()}
    flying = capbank("flying", rounded(values["flying_pf"]), UNIT_SIDE_UM)
    output = output_bank(flying, rows_.mim_area_max_um2)
    bootstraps = bootstrap_sizes(switches, rails, tables, rows_.efficiency[0],
                                 {key: values[f"bootstrap_{key}"] for key in ("s1", "s3", "pump")})
    t_on = round(values["t_on_ns"], 2)
    t_dead = round(values["t_dead_ns"], 2)
    segmented = any(switch.segmented for switch in switches.values())
    return Design(switches, flying, output, t_on, t_dead, Path(path), rails, bootstraps, 500.0,
                  2 * t_dead if segmented else 0.0)


def bootstrap_sizes(switches, rails, tables, vin, ratios):
    """Bootstrap capacitances from ratios to the gate charge each supplies per volt of VIN, at tt."""
    reference = tables["tt"].switches
    # Read every ratio at the one output of 1 V, so that a ratio means the same at any target
    vout = 1.0

    def charge(name, vsb_on, vds_off, vsb_off):
        switch = switches[name]
        total = 0.0
        for shape, width in ((devices.geometry(switch), switch.width_um),
                             (devices.wide_geometry(switch), switch.wide_width_um)):
            if width > 0:
                total += reference[shape].gate_charge_c_per_um(vin, vsb_on, vds_off, vsb_off) * width
        return total

    q = {"s1": charge("s1", vin, vin - vout, vout), "s2": charge("s2", vout, vin - vout, vout),
         "s3": charge("s3", vout, vout, 0.0)}
    from_vq = sum(q[name] for name, key in (("s2", "s2"), ("s1", "s1_refill")) if rails[key] == "VQ")
    from_vp = sum(q[name] for name, key in (("s2", "s2"), ("s1", "s1_refill")) if rails[key] == "VP")
    sizes = {"s1": rounded(ratios["s1"] * q["s1"] / vin * 1e12),
             "s3": rounded(ratios["s3"] * (q["s3"] + from_vq) / vin * 1e12)}
    if from_vp:
        sizes["pump"] = rounded(ratios["pump"] * from_vp / model.VDRV_V * 1e12)
    return sizes


def ratings(point, vin):
    """Largest gate drive and bootstrap voltage at the highest VIN, against the hv rating.

    VP is held to VIN until VOUT passes its release level, so a VP rail's drive peaks there."""
    vp = vin + min(model.VDRV_V, model.VP_CLAMP_V)
    above = {"VIN": vin - model.VP_RELEASE_V, "VP": vp - model.VP_RELEASE_V, "VQ": vin}
    found = {"S1 bootstrap": above[point.rails["s1_refill"]], "S2 drive": above[point.rails["s2"]],
             "S3 bootstrap": vin, "S4 drive": model.VDRV_V if point.rails["s4"] == "VDRV" else vin}
    if point.pumped:
        found["VP pump capacitor"] = model.VDRV_V
    return found


@dataclass
class Figures:
    """The sizing's figures of one design point, by row and corner."""

    efficiency: dict
    r_dead: dict
    vout_floor: dict
    ripple: dict
    rating: dict
    supply: dict = dataclasses.field(default_factory=dict)

    def violations(self, rows_):
        """Each hard constraint's excess over its limit, as a fraction of the limit; 0 where met."""
        found = {}
        if self.r_dead:
            found["r_dead"] = max(0.0, max(self.r_dead.values()) / rows_.r_dead_max_ohm - 1)
        if self.supply:
            found["supply"] = max(0.0, DRIVER_SUPPLY_MIN_V / min(self.supply.values()) - 1)
        if self.ripple:
            found["ripple"] = max(0.0, max(self.ripple.values()) / rows_.ripple_max_mv - 1)
        found["rating"] = max(0.0, max(self.rating.values()) / model.HV_RATING_V - 1)
        return found


def figures(point, tables, rows_, parasitics, full=True):
    """Figures of a design point; with full False it stops at the first violated row."""
    outline = model.Outlines(capbank_outline(point.flying), capbank_outline(point.output), {})
    found = Figures({}, {}, {}, {}, ratings(point, rows_.ripple[0]))
    if not full and found.violations(rows_)["rating"] > 0:
        return found
    vin, load = rows_.floor
    for corner in FLOOR_CORNERS:
        terms = model.evaluate(point, tables[corner], vin, load, rows_.vout_v, parasitics, outline,
                               t_off=point.t_dead_ns * 1e-9, wide=True).terms
        found.r_dead[corner] = terms["r_eff_ohm"]
        found.vout_floor[corner] = terms["vout_v"]
        found.supply[corner] = min(terms[f"v_{name}_drive_v"] for name in DRIVEN)
    violations = found.violations(rows_)
    if not full and (violations["r_dead"] > 0 or violations["supply"] > 0):
        return found
    vin, load = rows_.ripple
    for corner, corner_tables in tables.items():
        found.ripple[corner] = model.evaluate(point, corner_tables, vin, load, rows_.vout_v, parasitics,
                                              outline).terms["ripple_mv"]
    if not full and found.violations(rows_)["ripple"] > 0:
        return found
    vin, load = rows_.efficiency
    for corner, corner_tables in tables.items():
        found.efficiency[corner] = model.evaluate(point, corner_tables, vin, load, rows_.vout_v, parasitics,
                                                  outline).terms["efficiency_pct"]
    return found


def capbank_outline(bank):
    from eskerpump.layout import capbank as drawn

    return drawn.estimated_outline_um(bank)


def score(found, rows_):
    """What the search minimises: the worst efficiency, negated, or a penalty above any feasible score."""
    excess = sum(found.violations(rows_).values())
    if excess > 0:
        return INFEASIBLE * (1 + excess)
    return -min(found.efficiency.values())


# The search's context, set before the workers fork so that each reads it without pickling
CONTEXT = {}


def cost(x):
    tables, rows_, parasitics = CONTEXT["tables"], CONTEXT["rows"], CONTEXT["parasitics"]
    try:
        point = decode(x, tables, rows_)
        return score(figures(point, tables, rows_, parasitics, full=False), rows_)
    except (ModelError, DesignError, SizingError, devices.DeviceError):
        return UNSOLVED


@dataclass
class Found:
    design: Design
    figures: Figures
    evaluations: int
    seconds: float
    score: float


def search(tables, rows_, parasitics, workers=1, segments=True, generations=GENERATIONS, seed=SEED, report=print):
    """Run the search under a fixed seed and count of evaluations and return the best design point."""
    chosen = variables(segments)
    bounds = [(variable.low, variable.high) for variable in chosen]
    integrality = [variable.integer for variable in chosen]
    CONTEXT.update(tables=tables, rows=rows_, parasitics=parasitics)
    start = time.monotonic()
    generation = [0]

    def progress(intermediate_result):
        generation[0] += 1
        best = intermediate_result.fun
        state = (f"worst-corner efficiency {-best:.2f} %" if best < 0 else f"no point meets every row yet "
                 f"(score {best:.4g})")
        report(f"size: generation {generation[0]} of {generations}, {state}, {time.monotonic() - start:.1f} s")

    pool = None
    try:
        if workers > 1:
            pool = multiprocessing.get_context("fork").Pool(workers)
            mapper = pool.map
        else:
            mapper = map
        result = differential_evolution(
            cost, bounds, integrality=integrality, seed=seed, maxiter=generations, popsize=POPULATION,
            tol=0.0, atol=0.0, polish=False, init="latinhypercube", updating="deferred", workers=mapper,
            callback=progress,
        )
    finally:
        if pool is not None:
            pool.close()
            pool.join()
    point = decode(result.x, tables, rows_)
    return Found(point, figures(point, tables, rows_, parasitics), int(result.nfev), time.monotonic() - start,
                 float(result.fun)), result


def binding(result, tables, rows_, parasitics):
    """The constraint that the final population misses least often met, and its best value."""
    best = {}
    for x in result.population:
        try:
            found = figures(decode(x, tables, rows_), tables, rows_, parasitics)
        except (ModelError, DesignError, SizingError, devices.DeviceError):
            continue
        for name, excess in found.violations(rows_).items():
            values = {"r_dead": found.r_dead, "ripple": found.ripple, "rating": found.rating,
                      "supply": found.supply}[name]
            if values:
                worst = min(values.values()) if name == "supply" else max(values.values())
                best[name] = min(best.get(name, (math.inf, math.inf)), (excess, worst))
    missed = {name: value for name, value in best.items() if value[0] > 0}
    if not missed:
        return None
    name = max(missed, key=lambda key: missed[key][0])
    return name, missed[name][1]


LIMIT_TEXT = {"r_dead": ("R_eff at t_OFF = t_DEAD", "ohm", "r_dead_max_ohm"),
              "ripple": ("ripple at VIN 2.6 V", "mV", "ripple_max_mv"),
              "rating": ("largest drive or bootstrap voltage", "V", None),
              "supply": ("least supply of an hv driver at the floor", "V", None)}


def refuse(name, value, rows_):
    what, unit, field = LIMIT_TEXT[name]
    limit = getattr(rows_, field) if field else (DRIVER_SUPPLY_MIN_V if name == "supply" else model.HV_RATING_V)
    side = "falls short of" if name == "supply" else "exceeds"
    return (f"no design point meets every row: the binding constraint is {what}, whose best value "
            f"{value:.4g} {unit} {side} its limit of {limit:.4g} {unit}")


def finish(point, tables, rows_, parasitics):
    """The VCO's t_OFF range and the wide segment's release, from the model at the found point."""
    outline = model.Outlines(capbank_outline(point.flying), capbank_outline(point.output), {})
    vin, load = rows_.lightest
    longest = max(model.evaluate(point, corner_tables, vin, load, rows_.vout_v, parasitics, outline).terms["t_off_ns"]
                  for corner_tables in tables.values())
    t_off_max = math.ceil(longest * T_OFF_MAX_MARGIN)
    leave = 0.0
    if point.segmented:
        rejoin = 0.0
        for corner_tables in tables.values():
            for vin in (rows_.floor[0], rows_.efficiency[0], rows_.ripple[0]):
                narrow = model.Stage(point, corner_tables, vin, rows_.floor[1], wide=False).limits(rows_.vout_v)
                both = model.Stage(point, corner_tables, vin, rows_.floor[1], wide=True).limits(rows_.vout_v)
                t_on, t_dead = point.t_on_ns, point.t_dead_ns
                rejoin = max(rejoin, t_on * ((1 + t_dead / t_on) * narrow.r_full / both.r_full - 1))
        leave = round(max(rejoin * HYSTERESIS, 2 * point.t_dead_ns), 2)
    return Design(point.switches, point.flying, point.output, point.t_on_ns, point.t_dead_ns, point.path,
                  point.rails, point.bootstraps_pf, float(t_off_max), leave)


def estimated(tables, buffers, rows_):
    """Give every corner's tables the bound on drivers that the sizing rule will size after the search."""
    bound = drivers.estimate(buffers, rows_.floor[0])
    for corner_tables in tables.values():
        corner_tables.estimate = bound
    return tables


def drive(point, tables, rows_, buffers):
    """The design point with its buffer chains, refill switches and bootstrap units."""
    try:
        found = drivers.size_point(point, tables[drivers.TABLE_CORNER], buffers, rows_.efficiency[0], rows_.floor[0],
                                   rows_.vout_v, model.VDRV_V)
    except drivers.DriverError as exception:
        raise SizingError(str(exception)) from None
    return dataclasses.replace(point, drivers=found[0], refills=found[1], bootstrap_units=found[2])


def quantities(values, unit):
    return "[" + ", ".join(f'"{number(value)} {unit}"' for value in values) + "]"


def drive_text(point):
    lines = []
    for name, chain in point.drivers.items():
        stages = chain.stages
        lines += [f"[driver.{name}]",
                  f"nmos_width = {quantities([stage.nmos_width_um for stage in stages], 'um')}",
                  f"nmos_fingers = [{', '.join(str(stage.nmos_fingers) for stage in stages)}]",
                  f"pmos_width = {quantities([stage.pmos_width_um for stage in stages], 'um')}",
                  f"pmos_fingers = [{', '.join(str(stage.pmos_fingers) for stage in stages)}]",
                  f'length = "{number(stages[0].length_um)} um"', ""]
    for name, refill in point.refills.items():
        switch, inverter = refill.switch, refill.inverter
        lines += [f"[refill.{name}]", f'width = "{number(switch.width_um)} um"', f"fingers = {switch.fingers}",
                  f'length = "{number(switch.length_um)} um"',
                  f'inverter_nmos_width = "{number(inverter.nmos_width_um)} um"',
                  f"inverter_nmos_fingers = {inverter.nmos_fingers}",
                  f'inverter_pmos_width = "{number(inverter.pmos_width_um)} um"',
                  f"inverter_pmos_fingers = {inverter.pmos_fingers}",
                  f'inverter_length = "{number(inverter.length_um)} um"', ""]
    lines.append("[bootstrap_units]")
    lines += [f"{name} = {count}" for name, count in point.bootstrap_units.items()]
    return lines


def text(point, command, evaluations):
    """The design point file, with a header that says what wrote it."""
    lines = ["# Design point of esk_conv",
             f"# Generated by `{command}` ({evaluations} evaluations, seed {SEED}). Do not edit it by hand:",
             "# run the command again.", ""]
    for name, switch in point.switches.items():
        lines.append(f"[switch.{name}]")
        lines.append(f'width = "{number(switch.width_um)} um"')
        if switch.segmented:
            lines.append(f'wide = "{number(switch.wide_width_um)} um"')
        lines += [f'length = "{number(switch.length_um)} um"', f'finger_width = "{number(switch.finger_width_um)} um"', ""]
    lines += ["[capacitor]", f'flying = "{number(point.flying.capacitance_pf_requested)} pF"  # each phase',
              f'output = "{number(point.output.capacitance_pf_requested)} pF"',
              f'unit_side_max = "{number(UNIT_SIDE_UM)} um"', "",
              "[timing]", f't_on = "{number(point.t_on_ns)} ns"', f't_dead = "{number(point.t_dead_ns)} ns"', "",
              "[drive]"]
    lines += [f'{key} = "{point.rails[key]}"' for key in RAIL_CHOICES]
    lines += ["", "[bootstrap]"]
    for key, value in point.bootstraps_pf.items():
        lines.append(f'{key} = "{number(value)} pF"' + ("  # each phase" if key == "pump" else ""))
    lines += ["", "[control]", f't_off_max = "{number(point.t_off_max_ns)} ns"']
    if point.segmented:
        lines.append(f'wide_leave = "{number(point.wide_leave_ns)} ns"')
    if point.driven:
        lines += [""] + drive_text(point)
    return "\n".join(lines) + "\n"


def size(target, out, tables, parasitics, command, workers=1, segments=True, generations=GENERATIONS,
         agreement=RIPPLE_AGREEMENT, report=print, buffers=None):
    """Search, check and write the design point; refuse with the binding constraint where none is found."""
    rows_ = rows(target, agreement)
    report(f"size: {len(variables(segments))} variables, {generations} generations of "
           f"{POPULATION * len(variables(segments))}, seed {SEED}, {workers} workers; ripple held to "
           f"{rows_.ripple_max_mv:.1f} mV, R_eff at t_DEAD to {rows_.r_dead_max_ohm:g} ohm")
    if buffers is None:
        buffers = drivers.tables(workers=workers)
    estimated(tables, buffers, rows_)
    found, result = search(tables, rows_, parasitics, workers, segments, generations, report=report)
    if found.score >= INFEASIBLE:
        missed = binding(result, tables, rows_, parasitics)
        if missed is None:
            raise SizingError("no design point meets every row, and the model solved none of the last generation")
        raise SizingError(refuse(*missed, rows_))
    point = finish(found.design, tables, rows_, parasitics)
    point = drive(point, tables, rows_, buffers)
    check_mim(point, target)
    Path(out).write_text(text(point, command, found.evaluations))
    report(f"size: {shown(out)} written after {found.evaluations} evaluations in {found.seconds:.1f} s")
    return point, found
