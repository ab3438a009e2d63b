"""Driver overhead tables"""

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from eskerpump import devices, ngspice

# Supply grids of the domains, in volts
HV_SUPPLIES = tuple(round(1.0 + 0.2 * index, 2) for index in range(12))
LV_SUPPLIES = tuple(round(0.8 + 0.1 * index, 2) for index in range(8))
# Low side of each domain while its switch turns on, with every NMOS bulk on VSS
LOW_SIDE_V = {"s1": 1.0, "s2": 1.0, "s3": 0.0, "s4": 0.0}
INPUT_EDGE_NS = 0.1
HALF_PERIOD_NS = 8.0
TIME_LIMIT_S = 300
SWITCHED_SHARE = 0.5
ROW = re.compile(r"^overhead_row\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class OverheadError(ValueError):
    pass


@dataclass(frozen=True)
class Sweep:
    """One ngspice deck of a driver and the supplies that it steps through."""

    name: str
    corner: str
    deck: str
    supplies: tuple

    @property
    def key(self):
        return ngspice.key(self.deck)


@dataclass
class Overhead:
    """Charge per turn-on that a driver draws from its supply beyond its load's gate charge."""

    name: str
    corner: str
    supplies: np.ndarray
    supply_charge: np.ndarray
    gate_charge: np.ndarray
    listed: dict = field(init=False, repr=False)

    def __post_init__(self):
        self.listed = devices.lock(self, ("supplies", "supply_charge", "gate_charge"))

    def charge_c(self, supply_v, load=False):
        """Charge per period that the driver draws from a domain supply, less its load's gate
        charge unless load says to keep it."""
        what = (f"driver {self.name} at {self.corner}", "overhead charge")
        listed = self.listed
        # Scale the lowest supply's charge down in proportion below it, where the loop's search
        # may pass but the driver no longer switches its load fully
        lowest = float(listed["supplies"][0])
        scale = 1.0
        if supply_v < lowest:
            supply_v, scale = lowest, supply_v / lowest
        total = devices.interpolate(listed["supplies"], listed["supply_charge"], supply_v, what)
        if not load:
            total -= devices.interpolate(listed["supplies"], listed["gate_charge"], supply_v, what)
        return scale * total


def _device(name, kind, drain, gate, source, bulk, width_um, fingers, length_um):
    return f"{name} {drain} {gate} {source} {bulk} {kind} w={width_um:g}u l={length_um:g}u ng={fingers}"


def deck(name, corner_name, stages, load, hv, domain, limits=devices.LIMITS, kit=devices.KIT):
    """Transient deck of one driver driving its load, stepped over the domain's supplies.

    stages holds the inverters from input to output, and load one device line with its gate on
    node g."""
    corner_entry = devices.corner(corner_name, limits)
    nmos, pmos = ("sg13_hv_nmos", "sg13_hv_pmos") if hv else ("sg13_lv_nmos", "sg13_lv_pmos")
    library = "cornerMOShv.lib" if hv else "cornerMOSlv.lib"
    supplies = HV_SUPPLIES if hv else LV_SUPPLIES
    half = HALF_PERIOD_NS
    lines = [f"* overhead of driver {name}: {len(stages)} stages into its load"]
    lines += devices.header(corner_entry, sorted({library, "cornerMOShv.lib"}), kit)
    lines += [
        ".param swing = 1",
        f"VLOW low 0 DC {LOW_SIDE_V[domain]:g}",
        "VSUP sup low DC {swing}",
        f"VIN in low PULSE(0 {{swing}} {half:g}n {INPUT_EDGE_NS:g}n {INPUT_EDGE_NS:g}n {half:g}n {2 * half:g}n)",
    ]
    node = "in"
    for index, stage in enumerate(stages, start=1):
        out = "out" if index == len(stages) else f"n{index}"
        lines.append(_device(f"XN{index}", nmos, out, node, "low", "0", stage.nmos_width_um, stage.nmos_fingers,
                             stage.length_um))
        lines.append(_device(f"XP{index}", pmos, out, node, "sup", "sup", stage.pmos_width_um, stage.pmos_fingers,
                             stage.length_um))
        node = out
    lines += ["VGATE out g DC 0", load]
    # Measure the second period, after the first has set every node, and the load's gate
    # while the output is high
    start, stop = 2 * half, 4 * half
    high = (3 * half, 4 * half) if len(stages) % 2 == 0 else (2 * half, 3 * half)
    control = [
        ".control",
        "set num_threads=1",
        f"foreach swing {' '.join(f'{v:g}' for v in supplies)}",
        "  alterparam swing = $swing",
        "  reset",
        f"  tran 10p {stop:g}n",
        f"  meas tran supplied integ i(vsup) from={start:g}n to={stop:g}n",
        f"  meas tran gate integ i(vgate) from={high[0]:g}n to={high[1]:g}n",
        "  echo overhead_row $swing $&supplied $&gate",
        "end",
        ".endc",
        ".end",
    ]
    return Sweep(name, corner_entry.name, "\n".join(lines + control) + "\n", supplies)


def sweeps(design, corner_name, limits=devices.LIMITS, kit=devices.KIT):
    """Decks of every driver of a design point at one corner: each chain into its switch
    segment, each refill inverter into its refill switch's gate."""
    found = []
    for key, chain in sorted(design.drivers.items()):
        name = key[:2]
        switch = design.switches[name]
        segment = switch.wide_segment if key.endswith("w") else switch
        load = (f"XL low g low 0 sg13_hv_nmos w={segment.width_um:g}u l={segment.length_um:g}u "
                f"ng={segment.fingers}")
        found.append(deck(key, corner_name, chain.stages, load, chain.hv, chain.domain, limits, kit))
    for name, refill in sorted(design.refills.items()):
        switch = refill.switch
        load = f"XL sup g sup sup sg13_hv_pmos w={switch.width_um:g}u l={switch.length_um:g}u ng={switch.fingers}"
        found.append(deck(f"refill_{name}", corner_name, [refill.inverter], load, True, name, limits, kit))
    return found


def load(design, corner_names, build=devices.BUILD, kit=devices.KIT, workers=None, limits=devices.LIMITS):
    """Overhead tables of every driver at each corner, {corner: {driver: Overhead}}, and how many ran."""
    plan = [(name, sweep) for name in corner_names for sweep in sweeps(design, name, limits, kit)]
    models = devices.model_hash(kit)
    workers = workers or max(1, min(len(plan), devices.cores()))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda item: simulate(item[1], build, kit, models), plan))
    found = {name: {} for name in corner_names}
    for (name, sweep), (table, _) in zip(plan, results):
        found[name][sweep.name] = table
    return found, sum(1 for _, ran in results if ran), len(plan)


def read(output, sweep):
    """Overhead table from an ngspice output, every supply once and in order."""
    rows = []
    for line in output.splitlines():
        found = ROW.match(line.strip())
        if not found:
            if line.strip().startswith("overhead_row"):
                raise OverheadError(f"driver {sweep.name} at {sweep.corner}: garbled row {line.strip()!r}")
            continue
        try:
            values = [float(text) for text in found.groups()]
        except ValueError:
            raise OverheadError(f"driver {sweep.name} at {sweep.corner}: not a number in {line.strip()!r}") from None
        rows.append(values)
    supplies = [row[0] for row in rows]
    if len(rows) != len(sweep.supplies) or any(abs(a - b) > 1e-9 for a, b in zip(supplies, sweep.supplies)):
        raise OverheadError(f"driver {sweep.name} at {sweep.corner}: rows at {supplies} V, "
                            f"expected {list(sweep.supplies)} V")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise OverheadError(f"driver {sweep.name} at {sweep.corner}: a value that is not finite")
    # ngspice counts a source's current into its positive node, so a supply that delivers reads negative
    supplies, supplied, gate = data[:, 0], -data[:, 1], data[:, 2]
    # Keep the supplies from which the driver switches its load fully, each giving at least half
    # the largest gate charge per volt. A driver may fail at the lowest.
    per_volt = gate / supplies
    switching = per_volt >= SWITCHED_SHARE * np.max(per_volt)
    first = int(np.argmax(switching))
    if not switching[-1] or not np.all(switching[first:]):
        raise OverheadError(f"driver {sweep.name} at {sweep.corner}: it does not switch its load at "
                            f"{', '.join(f'{v:g}' for v in supplies[~switching])} V above lower supplies that it does")
    if np.any(supplied[first:] <= 0) or len(supplies) - first < 2:
        raise OverheadError(f"driver {sweep.name} at {sweep.corner}: a supply charge that is not positive, or fewer "
                            f"than two supplies that switch")
    return Overhead(sweep.name, sweep.corner, supplies[first:], supplied[first:], gate[first:])


def cached(sweep, build=devices.BUILD, models=None):
    models = models or devices.model_hash()
    return Path(build) / sweep.corner / f"driver-{sweep.name}-{ngspice.key(models, sweep.key)}.log"


def simulate(sweep, build=devices.BUILD, kit=devices.KIT, models=None):
    """Table of one driver, from the cache where it holds the deck's output."""
    path = cached(sweep, build, models)
    if path.is_file():
        return read(path.read_text(), sweep), False
    folder = Path(build) / "runs" / f"{sweep.corner}-driver-{sweep.name}"
    run = ngspice.run(folder, sweep.deck, devices.spiceinit(kit), TIME_LIMIT_S, OverheadError)
    reason = ngspice.failure(run.output)
    if reason:
        raise OverheadError(f"{folder}: ngspice failed ({reason})")
    table = read(run.output, sweep)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(run.output)
    return table, True
