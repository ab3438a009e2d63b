"""Device tables from ngspice"""

import bisect
import hashlib
import math
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from eskerpump import ngspice
from eskerpump.target import REPOSITORY, check_kit, read_toml, shown

LIMITS = REPOSITORY / "signoff" / "eskerpump.limits.toml"
BUILD = REPOSITORY / "build" / "devices"
KIT = "ihp-sg13g2"
# Bias of the channel sweep, small enough that the switch sits deep in its linear region
CHANNEL_VDS = 0.01
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
TIME_LIMIT_S = 300
# Bootstrap unit of sg13_hv_pmos, width in um, fingers and length in um. The PSP model is
# quasi-static and hides the channel's delay, which grows as L squared, so the fingers are
# kept short at 2.5 um and the unit is made wide instead.
BOOTSTRAP_UNIT = (40.0, 4, 2.5)
PLATE_VOLTS = 3.3
WELL_VOLTS = 6.0
BOOTSTRAP_STEP_V = 0.05
NWELL = (31, 0)


class DeviceError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    library: str
    sign: int
    length_um: float
    finger_width_um: float
    volts: float
    step_v: float
    body_step_v: float


DEVICES = {
    "sg13_hv_nmos": Device("sg13_hv_nmos", "cornerMOShv.lib", 1, 0.45, 20.0, 3.3, 0.05, 0.25),
    "sg13_hv_pmos": Device("sg13_hv_pmos", "cornerMOShv.lib", -1, 0.4, 10.0, 3.3, 0.05, 0.25),
    "sg13_lv_nmos": Device("sg13_lv_nmos", "cornerMOSlv.lib", 1, 0.13, 1.0, 1.5, 0.025, 0.125),
    "sg13_lv_pmos": Device("sg13_lv_pmos", "cornerMOSlv.lib", -1, 0.13, 2.0, 1.5, 0.025, 0.125),
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    res: str
    cap: str


def corners(path=LIMITS):
    """Corners of the specification, in the order the limits file names them."""
    data = read_toml(path, DeviceError, "limits")
    found = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as exception:
            raise DeviceError(f"limits {shown(path)}: a corner without {exception}") from None
        found[corner.name] = corner
    if not found:
        raise DeviceError(f"limits {shown(path)}: no [[corner]] tables")
    return found


def corner(name, path=LIMITS):
    known = corners(path)
    if name not in known:
        raise DeviceError(f"unknown corner {name!r} (the specification names {', '.join(known)})")
    return known[name]


def device(name):
    if name not in DEVICES:
        raise DeviceError(f"unknown device {name!r} (tables are made for {', '.join(DEVICES)})")
    return DEVICES[name]


def kit_root(kit=KIT):
    """The kit's ngspice folder, or an error that names what is missing."""
    try:
        check_kit(kit, "device tables")
    except ValueError as exception:
        raise DeviceError(str(exception)) from None
    root = Path(os.environ["PDK_ROOT"]) / kit / "libs.tech" / "ngspice"
    if not (root / "models").is_dir():
        raise DeviceError(f"kit {kit}: no ngspice models under {root}")
    return root


def model_hash(kit=KIT):
    """Hash of every model and OSDI file of the kit's ngspice folder."""
    root = kit_root(kit)
    digest = hashlib.sha256()
    for path in sorted((root / "models").glob("*")) + sorted((root / "osdi").glob("*")):
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def header(corner_entry, libraries, kit=KIT):
    models = kit_root(kit) / "models"
    lines = [f"* {corner_entry.name}: {corner_entry.process}, {corner_entry.temp:g} C, "
             f"res {corner_entry.res}, cap {corner_entry.cap}"]
    for library in libraries:
        if library == "cornerCAP.lib":
            lines.append(f".lib {models / library} cap_{corner_entry.cap}")
        elif library == "cornerDIO.lib":
            lines.append(f".lib {models / library} dio_{corner_entry.process}")
        else:
            lines.append(f".lib {models / library} mos_{corner_entry.process}")
    lines.append(f".temp {corner_entry.temp:g}")
    return lines


def grid(stop, step):
    count = int(round(stop / step))
    return np.round(np.arange(count + 1) * step, 9)


@dataclass(frozen=True)
class Sweep:
    """One ngspice deck and the columns that it writes."""

    kind: str
    device: str
    corner: str
    deck: str
    columns: tuple
    shape: tuple

    @property
    def key(self):
        return hashlib.sha256(self.deck.encode()).hexdigest()


def _instance(entry, width_um, fingers, length_um):
    return f"XM1 d g s b {entry.name} w={width_um:g}u l={length_um:g}u ng={fingers}"


def _control(sweep_line, columns):
    names = " ".join(columns)
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"save {names}",
        sweep_line,
        f"wrdata table.txt {names}",
        ".endc",
        ".end",
    ]


def _ac_control(lets, columns):
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "ac lin 1 1e6 1e6",
        *lets,
        f"wrdata table.txt {' '.join(columns)}",
        ".endc",
        ".end",
    ]


def _body_sweep(kind, device_name, corner_name, width_um, fingers, length_um, limits, kit):
    """One terminal swept against VSB, the gate's for the channel sweep and the drain's for the Miller sweep."""
    entry = device(device_name)
    corner_entry = corner(corner_name, limits)
    width = width_um or entry.finger_width_um
    length = length_um or entry.length_um
    s = entry.sign
    swept = grid(entry.volts, entry.step_v)
    bodies = grid(entry.volts - 0.3, entry.body_step_v)
    op = f"@n.xm1.n{entry.name}"
    if kind == "channel":
        source, drain = "vg", s * CHANNEL_VDS
        columns = ("v(g)", "v(b)", "i(vd)", f"{op}[cgg]", f"{op}[cgsol]", f"{op}[cgdol]", f"{op}[cgb]")
    else:
        source, drain = "vd", 0
        columns = ("v(d)", "v(b)", f"{op}[cgd]", f"{op}[cgdol]")
    lines = header(corner_entry, [entry.library], kit) + [
        f"VD d 0 {drain:g}",
        "VG g 0 0",
        "VS s 0 0",
        "VB b 0 0",
        _instance(entry, width, fingers, length),
    ]
    sweep = (f"dc {source} 0 {s * swept[-1]:g} {s * entry.step_v:g} "
             f"vb 0 {-s * bodies[-1]:g} {-s * entry.body_step_v:g}")
    deck = "\n".join([f"* {kind} sweep of {entry.name}, {width:g} um in {fingers} fingers of L {length:g} um"]
                     + lines + _control(sweep, columns))
    return Sweep(f"{kind}-{width:g}-{fingers}-{length:g}", entry.name, corner_entry.name, deck + "\n", columns,
                 (len(bodies), len(swept)))


def channel_sweep(device_name, corner_name, width_um=None, fingers=1, length_um=None, limits=LIMITS, kit=KIT):
    """Terminal current and gate capacitances against VGS and VSB at small VDS."""
    return _body_sweep("channel", device_name, corner_name, width_um, fingers, length_um, limits, kit)


def miller_sweep(device_name, corner_name, width_um=None, fingers=1, length_um=None, limits=LIMITS, kit=KIT):
    """Gate-to-drain capacitance of the off device against VDS and VSB."""
    return _body_sweep("miller", device_name, corner_name, width_um, fingers, length_um, limits, kit)


def junction_sweep(device_name, corner_name, width_um, fingers, length_um=None, limits=LIMITS, kit=KIT):
    """Drain and source junction capacitance of the off device against reverse bias."""
    entry = device(device_name)
    corner_entry = corner(corner_name, limits)
    length = length_um or entry.length_um
    s = entry.sign
    biases = grid(entry.volts, entry.step_v)
    op = f"@n.xm1.n{entry.name}"
    columns = ("v(b)", f"{op}[cjd]", f"{op}[cjs]")
    lines = header(corner_entry, [entry.library], kit) + [
        "VD d 0 0",
        "VG g 0 0",
        "VS s 0 0",
        "VB b 0 0",
        _instance(entry, width_um, fingers, length),
    ]
    sweep = f"dc vb 0 {-s * biases[-1]:g} {-s * entry.step_v:g}"
    deck = "\n".join([f"* junction sweep of {entry.name}, {width_um:g} um in {fingers} fingers of L {length:g} um"]
                     + lines + _control(sweep, columns))
    return Sweep(f"junction-{width_um:g}-{fingers}-{length:g}", entry.name, corner_entry.name, deck + "\n",
                 columns, (len(biases),))


def mim_sweep(corner_name, sides_um=(75.0, 25.0), limits=LIMITS, kit=KIT):
    """Small-signal capacitance of two square cap_cmim units, for the area and edge parts."""
    corner_entry = corner(corner_name, limits)
    columns = tuple(f"c{index}" for index in range(len(sides_um)))
    lines = header(corner_entry, ["cornerCAP.lib"], kit)
    lets = []
    for index, side in enumerate(sides_um):
        lines.append(f"V{index} t{index} 0 DC 0 AC 1")
        lines.append(f"XC{index} t{index} 0 cap_cmim w={side:g}u l={side:g}u")
        lets.append(f"let c{index} = -imag(i(v{index})) / (2 * pi * 1e6)")
    sides = ", ".join(f"{side:g}" for side in sides_um)
    deck = "\n".join([f"* cap_cmim units of {sides} um"] + lines + _ac_control(lets, columns))
    return Sweep("mim", "cap_cmim", corner_entry.name, deck + "\n", columns, (1,))


def well_outline(width_um, fingers, length_um):
    """Sides in um of the NWell that the kit's sg13_hv_pmos PCell draws around one device."""
    # Import the layout package only here, since laygo2 takes over a second to load
    from eskerpump.layout import kit as pcells

    values = {"w": round(float(width_um), 4), "l": round(float(length_um), 4), "ng": int(fingers)}
    try:
        _, shapes = pcells.geometry("pmosHV", values)
    except RuntimeError as exception:
        raise DeviceError(f"sg13_hv_pmos PCell: {exception}") from None
    wells = shapes.get(NWELL, [])
    if len(wells) != 1:
        raise DeviceError(f"sg13_hv_pmos PCell of {width_um:g} um in {fingers} fingers of L {length_um:g} um "
                          f"drew {len(wells)} NWell boxes, expected one")
    left, bottom, right, top = wells[0]
    return round((right - left) * pcells.DBU, 4), round((top - bottom) * pcells.DBU, 4)


def plate_grid():
    return grid(PLATE_VOLTS, BOOTSTRAP_STEP_V)


def well_grid():
    return grid(WELL_VOLTS, BOOTSTRAP_STEP_V)


def bootstrap_columns():
    return (tuple(f"plate{index}" for index in range(len(plate_grid())))
            + tuple(f"well{index}" for index in range(len(well_grid()))))


def bootstrap_sweep(corner_name, width_um=None, fingers=None, length_um=None, limits=LIMITS, kit=KIT):
    """Plate capacitance of one hv PMOS capacitor unit against V_B and its well junction's
    capacitance against the well's voltage, one instance at each bias, in one AC point."""
    corner_entry = corner(corner_name, limits)
    unit_width, unit_fingers, unit_length = BOOTSTRAP_UNIT
    width = width_um or unit_width
    fingers = fingers or unit_fingers
    length = length_um or unit_length
    lines = header(corner_entry, ["cornerMOShv.lib", "cornerDIO.lib"], kit)
    well_width, well_height = well_outline(width, fingers, length)
    lets = []

    # Plates, the gate V_B below source, drain and bulk
    for index, plate in enumerate(plate_grid()):
        lines.append(f"VP{index} p{index} 0 DC {plate:g}")
        lines.append(f"VG{index} g{index} 0 DC 0 AC 1")
        lines.append(f"XM{index} p{index} g{index} p{index} p{index} sg13_hv_pmos "
                     f"w={width:g}u l={length:g}u ng={fingers}")
        lets.append(f"let plate{index} = -imag(i(vg{index})) / (2 * pi * 1e6)")

    # Well junctions
    # The PSP model of sg13_hv_pmos has no junction from its bulk to the substrate, so take
    # ddnwpsub of diodes.lib on the NWell's drawn sides. It is the outer diode of the kit's
    # isolation box and the kit's only NWell diode with area, edge and corner parts. Its edge is
    # an NWell against the p-well as here, and its bottom is the box's buried layer, which faces
    # the same substrate as an NWell's bottom. xd keeps its default of 0, as the PCell draws no
    # pWellBlock. dsub_2kv_mod of the ESD diodes has no edge part, and dsubw of sg13_hv_svaricap
    # is fitted on wells 3.74 to 9.74 um wide with nearly all of its capacitance on the edge.
    for index, well in enumerate(well_grid()):
        lines.append(f"VW{index} w{index} 0 DC {well:g} AC 1")
        lines.append(f"XW{index} w{index} 0 ddnwpsub l={well_width:g}u w={well_height:g}u")
        lets.append(f"let well{index} = -imag(i(vw{index})) / (2 * pi * 1e6)")

    title = (f"* bootstrap unit of sg13_hv_pmos, {width:g} um in {fingers} fingers of L {length:g} um, "
             f"NWell {well_width:g} x {well_height:g} um")
    deck = "\n".join([title] + lines + _ac_control(lets, bootstrap_columns()))
    return Sweep(f"bootstrap-{width:g}-{fingers}-{length:g}", "sg13_hv_pmos", corner_entry.name, deck + "\n",
                 bootstrap_columns(), (1,))


def spiceinit(kit=KIT):
    root = kit_root(kit)
    return "".join(f"osdi '{root / 'osdi' / name}'\n" for name in OSDI)


def read_table(path, sweep):
    """Columns of an ngspice wrdata file, each an array of the sweep's shape."""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"{sweep.kind} sweep of {sweep.device} at {sweep.corner}: no ngspice output {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise DeviceError(f"{path}: empty ngspice output")
    names = lines[0].split()
    # wrdata writes the sweep's scale first
    if names[1:] != list(sweep.columns):
        raise DeviceError(f"{path}: header {' '.join(names)!r}, expected the columns {' '.join(sweep.columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if len(cells) != len(names):
            raise DeviceError(f"{path} line {number}: {len(cells)} values under {len(names)} columns")
        try:
            values = [float(cell) for cell in cells]
        except ValueError:
            raise DeviceError(f"{path} line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise DeviceError(f"{path} line {number}: a value that is not finite in {line.strip()!r}")
        rows.append(values)
    count = int(np.prod(sweep.shape))
    if len(rows) != count:
        raise DeviceError(f"{path}: {len(rows)} rows, the sweep has {count} points")
    data = np.array(rows)[:, 1:]
    return {name: data[:, index].reshape(sweep.shape) for index, name in enumerate(sweep.columns)}


def cached(sweep, build=BUILD, kit=KIT, models=None):
    """Path of the sweep's table in the cache, keyed by the model files, the corner and the deck."""
    models = models or model_hash(kit)
    key = hashlib.sha256((models + sweep.key).encode()).hexdigest()[:16]
    return Path(build) / sweep.corner / f"{sweep.device}-{sweep.kind}-{key}.txt"


def simulate(sweep, build=BUILD, kit=KIT, models=None):
    """Run one sweep in its own folder unless its table is cached, and return the table."""
    table_path = cached(sweep, build, kit, models)
    if table_path.is_file():
        return read_table(table_path, sweep), False
    folder = Path(build) / "runs" / f"{sweep.corner}-{sweep.device}-{sweep.kind}"
    run = ngspice.run(folder, sweep.deck, spiceinit(kit), TIME_LIMIT_S, DeviceError)
    reason = ngspice.failure(run.output)
    if reason:
        raise DeviceError(f"{folder}: ngspice failed ({reason})")
    table = read_table(folder / "table.txt", sweep)
    table_path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(folder / "table.txt", table_path)
    return table, True


def cores():
    """Cores that this process may run on, which taskset narrows and os.cpu_count does not."""
    return len(os.sched_getaffinity(0))


def simulate_all(sweeps, build=BUILD, kit=KIT, workers=None):
    """Tables of several sweeps, run in parallel with one thread per ngspice run."""
    models = model_hash(kit)
    workers = workers or max(1, min(len(sweeps), cores()))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda sweep: simulate(sweep, build, kit, models), sweeps))
    return [table for table, _ in results], sum(1 for _, ran in results if ran)


def cumulative(values, step):
    """Running trapezoid integral along the last axis, starting at zero."""
    increments = (values[..., 1:] + values[..., :-1]) * step / 2
    start = np.zeros(values.shape[:-1] + (1,))
    return np.concatenate([start, np.cumsum(increments, axis=-1)], axis=-1)


def bracket(axis, point, what):
    """Index i with axis[i] <= point <= axis[i + 1], and the weight of axis[i + 1]."""
    if point < axis[0] - 1e-9 or point > axis[-1] + 1e-9:
        # Name the table only here, since the model looks up thousands of points a second
        label = ", ".join(what) if isinstance(what, tuple) else what
        raise DeviceError(f"{label}: {point:.4g} V lies outside the table's {axis[0]:g} to {axis[-1]:g} V")
    index = bisect.bisect_right(axis, point) - 1
    if index < 0:
        index = 0
    elif index > len(axis) - 2:
        index = len(axis) - 2
    low = axis[index]
    weight = (point - low) / (axis[index + 1] - low)
    if weight < 0.0:
        weight = 0.0
    elif weight > 1.0:
        weight = 1.0
    return index, weight


def blend(low, high, weight):
    # Take an end value as it is, so that an infinite neighbour does not turn it into nan
    if weight == 0.0:
        return low
    if weight == 1.0:
        return high
    return low + (high - low) * weight


def interpolate(axis, values, point, what):
    index, weight = bracket(axis, point, what)
    return float(blend(values[index], values[index + 1], weight))


def interpolate2(rows, columns, values, row, column, what):
    """Bilinear value of a table at (row, column)."""
    row_index, row_weight = bracket(rows, row, what)
    column_index, column_weight = bracket(columns, column, what)
    below, above = values[row_index], values[row_index + 1]
    return float(blend(blend(below[column_index], below[column_index + 1], column_weight),
                       blend(above[column_index], above[column_index + 1], column_weight), row_weight))


def lock(table, names):
    """Lock a table's arrays and return them as plain lists.

    The model reads the lists thousands of times a second, and a change to a locked array
    cannot leave them behind."""
    for name in names:
        locked = np.array(getattr(table, name), dtype=float)
        locked.setflags(write=False)
        setattr(table, name, locked)
    return {name: getattr(table, name).tolist() for name in names}


@dataclass
class Tables:
    """Per-um tables of one device geometry at one corner."""

    device: str
    corner: str
    width_um: float
    fingers: int
    gates: np.ndarray
    bodies: np.ndarray
    drains: np.ndarray
    resistance: np.ndarray
    gate_charge: np.ndarray
    body_charge: np.ndarray
    miller_charge: np.ndarray
    listed: dict = field(init=False, repr=False)
    label: str = field(init=False, repr=False)

    def __post_init__(self):
        self.listed = lock(self, ("gates", "bodies", "drains", "resistance", "gate_charge", "body_charge",
                                  "miller_charge"))
        self.label = f"{self.device} at {self.corner}"

    def on_resistance_ohm_um(self, vgs, vsb):
        """On-resistance times width at small VDS."""
        listed = self.listed
        return interpolate2(listed["bodies"], listed["gates"], listed["resistance"], vsb, vgs,
                            (self.label, "on-resistance"))

    def gate_charge_c_per_um(self, vgs_on, vsb_on, vds_off, vsb_off):
        """Charge into the gate per um of width from the off state to the on state."""
        listed = self.listed
        what = (self.label, "gate charge")
        miller = interpolate2(listed["bodies"], listed["drains"], listed["miller_charge"], vsb_off, vds_off, what)
        body = (interpolate(listed["bodies"], listed["body_charge"], vsb_on, what)
                - interpolate(listed["bodies"], listed["body_charge"], vsb_off, what))
        gate = interpolate2(listed["bodies"], listed["gates"], listed["gate_charge"], vsb_on, vgs_on, what)
        return miller + body + gate


def device_tables(channel, miller, device_name, corner_name, width_um, fingers):
    entry = device(device_name)
    gates = np.abs(channel["v(g)"][0])
    bodies = np.abs(channel["v(b)"][:, 0])
    drains = np.abs(miller["v(d)"][0])
    op = f"@n.xm1.n{entry.name}"
    current = np.abs(channel["i(vd)"])
    # A device that is off conducts femtoamperes, so its resistance is set to infinity
    with np.errstate(divide="ignore"):
        resistance = np.where(current > 0, CHANNEL_VDS / current * width_um, np.inf)
    per_um = 1.0 / width_um
    total = (channel[f"{op}[cgg]"] + channel[f"{op}[cgsol]"] + channel[f"{op}[cgdol]"]) * per_um
    gate_charge = cumulative(total, entry.step_v)
    body_charge = cumulative(channel[f"{op}[cgb]"][:, 0] * per_um, entry.body_step_v)
    miller_charge = cumulative((miller[f"{op}[cgd]"] + miller[f"{op}[cgdol]"]) * per_um, entry.step_v)
    return Tables(entry.name, corner_name, width_um, fingers, gates, bodies, drains,
                  resistance, gate_charge, body_charge, miller_charge)


@dataclass
class Junction:
    """Junction charge of one switch geometry, per um of width, against reverse bias."""

    device: str
    corner: str
    width_um: float
    fingers: int
    biases: np.ndarray
    drain: np.ndarray
    source: np.ndarray

    def charge_c_per_um(self, terminal, low, high):
        """Charge per um that a junction takes when its reverse bias rises from low to high."""
        values = self.drain if terminal == "drain" else self.source
        what = f"{self.device} at {self.corner}, {terminal} junction"
        return interpolate(self.biases, values, high, what) - interpolate(self.biases, values, low, what)


def junction_tables(table, device_name, corner_name, width_um, fingers):
    entry = device(device_name)
    op = f"@n.xm1.n{entry.name}"
    biases = np.abs(table["v(b)"])
    return Junction(entry.name, corner_name, width_um, fingers, biases,
                    cumulative(table[f"{op}[cjd]"] / width_um, entry.step_v),
                    cumulative(table[f"{op}[cjs]"] / width_um, entry.step_v))


@dataclass(frozen=True)
class Mim:
    """cap_cmim capacitance from its area and edge parts."""

    corner: str
    area_f_per_um2: float
    edge_f_per_um: float

    def capacitance_f(self, side_um, units=1):
        return units * (self.area_f_per_um2 * side_um**2 + self.edge_f_per_um * 4 * side_um)


def mim_tables(table, corner_name, sides_um=(75.0, 25.0)):
    big, small = (float(table[name].reshape(-1)[0]) for name in ("c0", "c1"))
    (a_big, a_small), (p_big, p_small) = [s**2 for s in sides_um], [4 * s for s in sides_um]
    determinant = a_big * p_small - a_small * p_big
    area = (big * p_small - small * p_big) / determinant
    edge = (a_big * small - a_small * big) / determinant
    if not (area > 0 and edge >= 0):
        raise DeviceError(f"cap_cmim at {corner_name}: area part {area:.4g} F/um2 and edge part "
                          f"{edge:.4g} F/um, expected both positive")
    return Mim(corner_name, area, edge)


@dataclass
class Bootstrap:
    """Plate capacitance and well junction charge of one hv PMOS capacitor unit, its gate
    V_B below its well."""

    corner: str
    width_um: float
    fingers: int
    length_um: float
    well_um: tuple
    plates: np.ndarray
    capacitance: np.ndarray
    wells: np.ndarray
    well_charge: np.ndarray
    listed: dict = field(init=False, repr=False)
    label: str = field(init=False, repr=False)

    def __post_init__(self):
        self.listed = lock(self, ("plates", "capacitance", "wells", "well_charge"))
        self.label = f"sg13_hv_pmos bootstrap at {self.corner}"

    @property
    def gate_area_um2(self):
        return self.width_um * self.length_um

    @property
    def well_area_um2(self):
        return self.well_um[0] * self.well_um[1]

    @property
    def well_area_per_gate_area(self):
        """Drawn NWell area of the unit over its gate area."""
        return self.well_area_um2 / self.gate_area_um2

    def capacitance_f(self, v_b):
        """Capacitance of one unit between its plates at plate voltage v_b."""
        return interpolate(self.listed["plates"], self.listed["capacitance"], v_b,
                           (self.label, "plate capacitance"))

    def capacitance_f_per_um2(self, v_b):
        """Capacitance between the plates per um2 of gate area at plate voltage v_b."""
        return self.capacitance_f(v_b) / self.gate_area_um2

    def well_charge_c(self, low, high):
        """Charge per unit that the well's junction takes as the well rises from low to high volts."""
        what = (self.label, "well junction")
        listed = self.listed
        return (interpolate(listed["wells"], listed["well_charge"], high, what)
                - interpolate(listed["wells"], listed["well_charge"], low, what))

    def plate_charge_c_per_f(self, v_b, low, high):
        """Charge that the well's junction takes per farad of plate capacitance at v_b as the
        lower plate moves from low to high volts and the well from low + v_b to high + v_b."""
        return self.well_charge_c(low + v_b, high + v_b) / self.capacitance_f(v_b)

    def plate_fraction(self, v_b, swing=1.0):
        """Well junction charge over plate charge as the lower plate rises by swing from 0 V."""
        if swing == 0:
            raise DeviceError(f"{self.label}: a plate fraction needs a swing other than 0 V")
        return self.plate_charge_c_per_f(v_b, 0.0, swing) / swing


def bootstrap_tables(table, corner_name, width_um, fingers, length_um, well_um):
    label = f"sg13_hv_pmos bootstrap at {corner_name}"
    missing = [name for name in bootstrap_columns() if name not in table]
    if missing:
        raise DeviceError(f"{label}: no column {', '.join(missing[:3])} in the table")
    plates, wells = plate_grid(), well_grid()
    capacitance = np.array([float(np.reshape(table[f"plate{index}"], -1)[0]) for index in range(len(plates))])
    junction = np.array([float(np.reshape(table[f"well{index}"], -1)[0]) for index in range(len(wells))])
    for name, values, axis in (("plate", capacitance, plates), ("well junction", junction, wells)):
        worst = int(np.argmin(values))
        if not (math.isfinite(values[worst]) and values[worst] > 0):
            raise DeviceError(f"{label}: {name} capacitance {values[worst]:.4g} F at {axis[worst]:g} V, "
                              f"expected positive at every bias")
    return Bootstrap(corner_name, width_um, fingers, length_um, tuple(well_um), plates, capacitance, wells,
                     cumulative(junction, BOOTSTRAP_STEP_V))


@dataclass
class CornerTables:
    corner: str
    switches: dict
    junctions: dict
    mim: Mim
    others: dict
    bootstrap: Bootstrap = None
    drivers: dict = None
    estimate: object = None


def geometry(switch):
    """Key of a switch's tables: width, fingers and length."""
    return (switch.width_um, switch.fingers, switch.length_um)


def wide_geometry(switch):
    """Key of the tables of a switch's wide segment."""
    return (switch.wide_width_um, switch.wide_fingers, switch.length_um)


def switch_geometries(design):
    shapes = {geometry(switch) for switch in design.switches.values()}
    shapes |= {wide_geometry(switch) for switch in design.switches.values() if switch.segmented}
    return sorted(shapes)


def _switch_sweeps(corner_name, shape, limits, kit):
    width, fingers, length = shape
    common = {"width_um": width, "fingers": fingers, "length_um": length, "limits": limits, "kit": kit}
    return (channel_sweep("sg13_hv_nmos", corner_name, **common),
            miller_sweep("sg13_hv_nmos", corner_name, **common),
            junction_sweep("sg13_hv_nmos", corner_name, **common))


def _other_sweeps(corner_name, entry, limits, kit):
    common = {"width_um": entry.finger_width_um, "fingers": 1, "limits": limits, "kit": kit}
    return (channel_sweep(entry.name, corner_name, **common), miller_sweep(entry.name, corner_name, **common))


def sweeps_for(design, corner_names, limits=LIMITS, kit=KIT, others=True, shapes=None, bootstrap=True):
    """Every sweep of the design point's switches, the MIM units, the bootstrap unit and the other
    devices, by corner and part.

    shapes, where given, names the switch geometries in place of the design point's."""
    shapes = shapes or switch_geometries(design)
    plan = {}
    for name in corner_names:
        plan[(name, "mim")] = (mim_sweep(name, limits=limits, kit=kit),)
        if bootstrap:
            plan[(name, "bootstrap")] = (bootstrap_sweep(name, limits=limits, kit=kit),)
        for shape in shapes:
            plan[(name, shape)] = _switch_sweeps(name, shape, limits, kit)
        if others:
            for other, entry in DEVICES.items():
                if other != "sg13_hv_nmos":
                    plan[(name, other)] = _other_sweeps(name, entry, limits, kit)
    return plan


def load(design, corner_names, build=BUILD, limits=LIMITS, kit=KIT, workers=None, others=True, shapes=None,
         bootstrap=True, drivers=True):
    """Tables of every corner named, made by ngspice where the cache does not hold them."""
    shapes = shapes or switch_geometries(design)
    plan = sweeps_for(design, corner_names, limits, kit, others, shapes, bootstrap)
    sweeps = [sweep for part in plan.values() for sweep in part]
    tables, ran = simulate_all(sweeps, build, kit, workers)
    made = iter(tables)
    read = {key: [next(made) for _ in part] for key, part in plan.items()}
    result = {}
    for name in corner_names:
        switches, junctions = {}, {}
        for shape in shapes:
            channel, miller, junction = read[(name, shape)]
            width, fingers, _ = shape
            switches[shape] = device_tables(channel, miller, "sg13_hv_nmos", name, width, fingers)
            junctions[shape] = junction_tables(junction, "sg13_hv_nmos", name, width, fingers)
        mim = mim_tables(read[(name, "mim")][0], name)
        other_tables = {}
        if others:
            for other, entry in DEVICES.items():
                if other != "sg13_hv_nmos":
                    channel, miller = read[(name, other)]
                    other_tables[other] = device_tables(channel, miller, other, name, entry.finger_width_um, 1)
        unit = None
        if bootstrap:
            width, fingers, length = BOOTSTRAP_UNIT
            unit = bootstrap_tables(read[(name, "bootstrap")][0], name, width, fingers, length,
                                    well_outline(width, fingers, length))
        result[name] = CornerTables(name, switches, junctions, mim, other_tables, unit)
    count = len(sweeps)
    if drivers and design is not None and getattr(design, "drivers", None):
        # Import here, since the overhead tables build on this module
        from eskerpump import overhead

        found, driver_ran, driver_count = overhead.load(design, corner_names, build, kit, workers, limits)
        for name in corner_names:
            result[name].drivers = found[name]
        ran, count = ran + driver_ran, count + driver_count
    return result, ran, count
