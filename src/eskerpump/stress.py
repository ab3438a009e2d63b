"""Device stress check"""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from eskerpump import devices, ngspice
from eskerpump.target import shown

PAIRS = ("VGS", "VGD", "VDS", "VGB", "VDB", "VSB")
JUDGED = ("VGS", "VGD", "VDS", "VGB")
RATINGS = {"hv": 3.3, "lv": 1.5}
MOS = {
    "sg13_hv_nmos": ("hv", 1),
    "sg13_hv_pmos": ("hv", -1),
    "sg13_lv_nmos": ("lv", 1),
    "sg13_lv_pmos": ("lv", -1),
}
# Highest threshold magnitude of each device over the five corners of the specification, at
# the lengths THRESHOLD_LENGTHS_UM and body biases 0 and the device's rating, by the constant
# current THRESHOLD_CURRENT_A * W / L at THRESHOLD_VDS. A high threshold counts the device as
# off over more of its gate swing, so its VGB is judged more often.
THRESHOLDS = {
    "sg13_hv_nmos": 1.372,
    "sg13_hv_pmos": 1.958,
    "sg13_lv_nmos": 0.688,
    "sg13_lv_pmos": 0.750,
}
THRESHOLD_LENGTHS_UM = {
    "sg13_hv_nmos": (0.45, 2.5),
    "sg13_hv_pmos": (0.4, 2.5),
    "sg13_lv_nmos": (0.13, 2.5),
    "sg13_lv_pmos": (0.13, 2.5),
}
THRESHOLD_WIDTH_UM = 1.0
THRESHOLD_CURRENT_A = 100e-9
THRESHOLD_VDS = 0.05
THRESHOLD_STEP_V = 0.002
# Kit devices that hold a MOS gate but have no row in the plan's table
UNRATED = {"nmoscl_2", "nmoscl_4", "sg13_hv_svaricap"}
# Count these elements in the table rather than list each, since an extracted netlist holds hundreds
COUNTED = {"capacitor", "resistor", "inductor", "coupling", "voltage source", "current source",
           "controlled source", "behavioural source"}
GROUND = {"0", "gnd"}
KIND = {
    "c": "capacitor", "r": "resistor", "l": "inductor", "k": "coupling", "v": "voltage source",
    "i": "current source", "e": "controlled source", "f": "controlled source", "g": "controlled source",
    "h": "controlled source", "b": "behavioural source", "d": "diode", "q": "bipolar transistor",
    "s": "switch", "w": "switch", "t": "line", "o": "line", "u": "line", "a": "code model", "p": "line",
    "y": "line", "j": "junction FET", "z": "MESFET",
}


class StressError(ValueError):
    pass


@dataclass
class Plot:
    name: str
    names: list
    values: np.ndarray


@dataclass
class Element:
    name: str
    nodes: list
    model: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class Netlist:
    top: list
    subcircuits: dict
    globals: set


@dataclass
class Transistor:
    name: str
    model: str
    nodes: dict


@dataclass
class Other:
    name: str
    kind: str


@dataclass
class Peak:
    volts: float
    seconds: float
    plot: int


@dataclass
class Finding:
    transistor: Transistor
    peaks: dict
    off_peak: Peak
    rating: float
    soa: dict

    def margins(self):
        judged = {pair: self.peaks[pair] for pair in ("VGS", "VGD", "VDS")}
        if self.off_peak is not None:
            judged["VGB"] = self.off_peak
        return {pair: self.rating - peak.volts for pair, peak in judged.items()}


# Waveforms

def read_waves(path):
    """Plots of an ngspice raw file in the binary or ascii form that its write command produces."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"waveforms {shown(path)}: no such file")
    data = path.read_bytes()
    if not data.strip():
        raise StressError(f"waveforms {shown(path)}: empty file")
    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        plot, position = _read_plot(path, data, position)
        plots.append(plot)
    return plots


def _read_plot(path, data, position):
    header = {}
    names = []
    in_variables = False
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise StressError(f"waveforms {shown(path)}: the file ends inside a header")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if in_variables and line[:1] in ("\t", " ") and line.strip():
            names.append(line.split()[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise StressError(f"waveforms {shown(path)}: not an ngspice raw file (line {line[:60]!r})")
        key = key.strip().lower()
        in_variables = key == "variables"
        if key in ("binary", "values"):
            break
        header[key] = value.strip()
    plot_name = header.get("plotname", "")
    where = f"waveforms {shown(path)}, plot {plot_name!r}"
    if "title" not in header or "plotname" not in header:
        raise StressError(f"{where}: not an ngspice raw file (no Title or Plotname line)")
    if "real" not in header.get("flags", "").lower():
        raise StressError(f"{where}: flags {header.get('flags')!r}, only real waveforms are read")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise StressError(f"{where}: no readable variable or point count") from None
    if len(names) != count or count < 1:
        raise StressError(f"{where}: {len(names)} variables listed, the header says {count}")
    if key == "binary":
        size = 8 * count * points
        block = data[position:position + size]
        if len(block) != size:
            raise StressError(f"{where}: {len(block)} bytes of values, {size} expected")
        values = np.frombuffer(block, dtype="<f8").reshape(points, count)
        position += size
    else:
        values, position = _read_ascii(where, data, position, count, points)
    if not np.all(np.isfinite(values)):
        raise StressError(f"{where}: a value that is not finite")
    return Plot(plot_name, names, values), position


def _read_ascii(where, data, position, count, points):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    tokens = data[position:end].decode("latin-1").split()
    if len(tokens) != points * (count + 1):
        raise StressError(f"{where}: {len(tokens)} numbers in the values, {points * (count + 1)} expected")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise StressError(f"{where}: a value that is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise StressError(f"{where}: the point indices do not count up from 0")
    return table[:, 1:], end


# Netlist

def _logical_lines(path, top):
    """Lines of a netlist file with continuations joined and comments removed, the title dropped."""
    if not path.is_file():
        raise StressError(f"netlist {shown(path)}: no such file")
    raw = path.read_text(errors="replace").splitlines()
    if top:
        raw = raw[1:]
    lines = []
    for text in raw:
        text = re.split(r"\s;|\s\$\s|^;", text)[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if lines:
                lines[-1] += " " + stripped[1:]
            continue
        lines.append(stripped)
    return lines


def _tokens(line):
    line = re.sub(r"\s*=\s*", "=", line.lower())
    tokens = []
    current = ""
    depth = 0
    for character in line:
        if character in "{(":
            depth += 1
        elif character in "})":
            depth -= 1
        if character.isspace() and depth <= 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += character
    if current:
        tokens.append(current)
    return tokens


def _kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return (Path(root) / devices.KIT / "libs.tech" / "ngspice" / "models").resolve()


def read_netlist(path):
    """The elements and subcircuits of a deck, with its .include files, the kit's own files left out."""
    path = Path(path)
    netlist = Netlist([], {}, set())
    kit_models = _kit_models()
    _read_file(path, True, netlist, kit_models, [])
    return netlist


def _read_file(path, top, netlist, kit_models, stack):
    resolved = path.resolve()
    if resolved in stack:
        raise StressError(f"netlist {shown(path)}: includes itself")
    current = None
    in_control = False
    for line in _logical_lines(path, top):
        tokens = _tokens(line)
        word = tokens[0]
        if in_control:
            in_control = word != ".endc"
            continue
        if word == ".control":
            in_control = True
        elif word == ".end":
            break
        elif word in (".include", ".inc"):
            if len(tokens) < 2:
                raise StressError(f"netlist {shown(path)}: {line!r} names no file")
            name = line.split(None, 1)[1].strip().strip("'\"")
            included = (path.parent / name) if not Path(name).is_absolute() else Path(name)
            # Leave the kit's files out, since its devices are judged by name and not by content
            if kit_models is not None and included.resolve().is_relative_to(kit_models):
                continue
            _read_file(included, False, netlist, kit_models, stack + [resolved])
        elif word == ".global":
            netlist.globals.update(tokens[1:])
        elif word == ".subckt":
            if current is not None:
                raise StressError(f"netlist {shown(path)}: subcircuit {tokens[1]} opens inside {current.name}")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            current = Subcircuit(tokens[1], ports)
        elif word == ".ends":
            if current is None:
                raise StressError(f"netlist {shown(path)}: .ends outside a subcircuit")
            netlist.subcircuits[current.name] = current
            current = None
        elif word.startswith("."):
            continue
        else:
            element = _element(path, tokens)
            (current.elements if current is not None else netlist.top).append(element)
    if current is not None:
        raise StressError(f"netlist {shown(path)}: subcircuit {current.name} has no .ends")


def _element(path, tokens):
    name = tokens[0]
    plain = [token for token in tokens[1:] if "=" not in token and token != "params:"]
    if name[0] in "xmn":
        if len(plain) < 2:
            raise StressError(f"netlist {shown(path)}: {name} names no model")
        return Element(name, plain[:-1], plain[-1])
    return Element(name, plain, "")


def flatten(netlist):
    """Kit MOS devices with the saved node of each terminal, and every other element."""
    transistors = []
    others = []
    _expand(netlist, kit_devices(), netlist.top, {}, "", [], transistors, others)
    return transistors, others


def _expand(netlist, kit, elements, ports, prefix, stack, transistors, others):
    def node(name):
        if name in GROUND:
            return "0"
        if name in ports:
            return ports[name]
        if name in netlist.globals:
            return name
        return prefix + name

    for element in elements:
        full = prefix + element.name
        letter = element.name[0]
        if letter == "x":
            model = element.model
            if model in MOS:
                if len(element.nodes) != 4:
                    raise StressError(f"{full}: {model} with {len(element.nodes)} nodes, 4 expected")
                terminals = dict(zip("dgsb", (node(name) for name in element.nodes)))
                transistors.append(Transistor(full, model, terminals))
            elif model in netlist.subcircuits:
                if model in stack:
                    raise StressError(f"{full}: subcircuit {model} instantiates itself")
                inner = netlist.subcircuits[model]
                if len(element.nodes) != len(inner.ports):
                    raise StressError(f"{full}: {len(element.nodes)} nodes on {model} of {len(inner.ports)} ports")
                mapping = {port: node(name) for port, name in zip(inner.ports, element.nodes)}
                _expand(netlist, kit, inner.elements, mapping, full + ".", stack + [model], transistors, others)
            elif model in UNRATED:
                raise StressError(f"{full}: kit device {model} holds a gate but has no rating in the plan")
            elif model in kit:
                others.append(Other(full, model))
            else:
                raise StressError(f"{full}: unknown device model {model}")
        elif letter in "mn":
            raise StressError(f"{full}: unknown device model {element.model}, only the kit's "
                              f"{', '.join(MOS)} are rated")
        elif letter in KIND:
            others.append(Other(full, KIND[letter]))
        else:
            raise StressError(f"{full}: unknown element")


def kit_devices():
    """Names of the subcircuits that the kit's ngspice models define."""
    models = _kit_models()
    if models is None or not models.is_dir():
        raise StressError("kit devices: no ngspice models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models")
    names = set()
    for path in sorted(models.glob("*.lib")):
        for line in path.read_text(errors="replace").splitlines():
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                names.add(words[1].lower())
    return names


# Kit values

def soa_values():
    """SOA warning values of each MOS device from the kit's model cards, and the files they came from."""
    models = _kit_models()
    if models is None or not models.is_dir():
        raise StressError("kit SOA values: no ngspice models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models")
    found = {}
    sources = {}
    for path in sorted(models.glob("*.lib")):
        cards = _model_cards(path.read_text(errors="replace"))
        for model in MOS:
            card = "sg13g2_" + model.removeprefix("sg13_") + "_psp"
            if model in found or card not in cards:
                continue
            values = {}
            for pair in PAIRS:
                match = re.search(rf"\b{pair}_MAX\s*=\s*([-+0-9.eE]+)", cards[card], re.I)
                if match:
                    values[pair] = float(match.group(1))
            if len(values) == len(PAIRS):
                found[model] = values
                sources[model] = path
    missing = [model for model in MOS if model not in found]
    if missing:
        raise StressError(f"kit SOA values: no VGS_MAX to VSB_MAX for {', '.join(missing)} in {models}")
    return found, sources


def _model_cards(text):
    cards = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".model" and len(words) > 1:
            name = words[1].lower()
            cards[name] = ""
        elif name and words and words[0] == "+":
            cards[name] += line + "\n"
        elif words and not line.startswith("*"):
            name = None
    return cards


# Judgement

def judge(transistors, plots, soa):
    findings = []
    for index, plot in enumerate(plots, start=1):
        if plot.names[0] != "time":
            raise StressError(f"plot {index} ({plot.name}) is not a transient run, its scale is {plot.names[0]}")
    missing = sorted({node for transistor in transistors for node in transistor.nodes.values()
                      if node != "0" and any(f"v({node})" not in plot.names for plot in plots)})
    if missing:
        listed = ", ".join(missing[:8]) + (f" and {len(missing) - 8} more" if len(missing) > 8 else "")
        raise StressError(f"no saved waveform of node {listed}")
    for transistor in transistors:
        voltage_class, sign = MOS[transistor.model]
        threshold = THRESHOLDS[transistor.model]
        peaks = {}
        off_peak = None
        for index, plot in enumerate(plots, start=1):
            time = plot.values[:, 0]
            columns = {name: position for position, name in enumerate(plot.names)}
            volts = {terminal: (plot.values[:, columns[f"v({node})"]] if node != "0" else np.zeros(len(time)))
                     for terminal, node in transistor.nodes.items()}
            pairs = {pair: volts[pair[1].lower()] - volts[pair[2].lower()] for pair in PAIRS}
            for pair, values in pairs.items():
                peaks[pair] = _larger(peaks.get(pair), np.abs(values), time, index)
            # Take the source as the lower of the two channel ends, and the upper for a PMOS
            channel = np.maximum(sign * pairs["VGS"], sign * pairs["VGD"])
            off = channel < threshold
            if off.any():
                off_peak = _larger(off_peak, np.where(off, np.abs(pairs["VGB"]), -np.inf), time, index)
        findings.append(Finding(transistor, peaks, off_peak, RATINGS[voltage_class], soa[transistor.model]))
    return findings


def _larger(peak, magnitudes, time, plot):
    position = int(np.argmax(magnitudes))
    if peak is None or magnitudes[position] > peak.volts:
        return Peak(float(magnitudes[position]), float(time[position]), plot)
    return peak


def worst(findings):
    """The device and pair with the least margin to its rating, as (finding, pair, margin)."""
    least = None
    for finding in findings:
        for pair, margin in finding.margins().items():
            if least is None or margin < least[2]:
                least = (finding, pair, margin)
    return least


def _when(peak, plots):
    text = f"{peak.seconds * 1e9:.3f}"
    return f"{peak.plot}:{text}" if plots > 1 else text


def table(findings, others, plots):
    header = ("device", "model", "pair", "peak V", "at ns", "rating V", "margin V", "kit V", "verdict")
    rows = []
    for finding in findings:
        transistor = finding.transistor
        for pair in PAIRS:
            peak = finding.peaks[pair]
            kit = f"{finding.soa[pair]:.2f}" + (" over" if peak.volts > finding.soa[pair] else "")
            shown_pair = "VGB any" if pair == "VGB" else pair
            if pair in ("VGS", "VGD", "VDS"):
                margin = finding.rating - peak.volts
                rows.append((transistor.name, transistor.model, shown_pair, f"{peak.volts:.3f}", _when(peak, plots),
                             f"{finding.rating:.1f}", f"{margin:.3f}", kit, "pass" if margin >= 0 else "FAIL"))
            else:
                rows.append((transistor.name, transistor.model, shown_pair, f"{peak.volts:.3f}", _when(peak, plots),
                             "", "", kit, "printed"))
            if pair == "VGB":
                off = finding.off_peak
                if off is None:
                    rows.append((transistor.name, transistor.model, "VGB off", "", "", f"{finding.rating:.1f}", "",
                                 "", "never off"))
                else:
                    margin = finding.rating - off.volts
                    kit = f"{finding.soa[pair]:.2f}" + (" over" if off.volts > finding.soa[pair] else "")
                    rows.append((transistor.name, transistor.model, "VGB off", f"{off.volts:.3f}", _when(off, plots),
                                 f"{finding.rating:.1f}", f"{margin:.3f}", kit, "pass" if margin >= 0 else "FAIL"))
    counted = {}
    for other in others:
        if other.kind in COUNTED:
            counted[other.kind] = counted.get(other.kind, 0) + 1
        else:
            rows.append((other.name, other.kind, "", "", "", "", "", "", "not judged"))
    for kind, count in counted.items():
        rows.append((f"{count} in all", kind, "", "", "", "", "", "", "not judged"))
    widths = [max(len(row[column]) for row in rows + [header]) for column in range(len(header))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [header] + rows]
    return "\n".join(lines)


# Threshold measurement

def threshold_deck(model, corner_name):
    """A deck that sweeps the gate of each measured length at body biases 0 and the rating."""
    voltage_class, sign = MOS[model]
    rating = RATINGS[voltage_class]
    entry = devices.corner(corner_name)
    library = "cornerMOShv.lib" if voltage_class == "hv" else "cornerMOSlv.lib"
    lines = [f"* threshold of {model} at {corner_name}"] + devices.header(entry, [library])
    lines += ["VG g 0 0", "VB b 0 0"]
    columns = []
    for index, length in enumerate(THRESHOLD_LENGTHS_UM[model]):
        lines.append(f"VD{index} d{index} 0 {sign * THRESHOLD_VDS:g}")
        lines.append(f"XM{index} d{index} g 0 b {model} w={THRESHOLD_WIDTH_UM:g}u l={length:g}u ng=1")
        columns.append(f"i(vd{index})")
    top = rating + 0.5
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"dc vg 0 {sign * top:g} {sign * THRESHOLD_STEP_V:g} vb 0 {-sign * rating:g} {-sign * rating:g}",
        f"wrdata table.txt v(b) {' '.join(columns)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure_threshold(model, corner_name, folder):
    """Highest threshold magnitude of the model at one corner over the measured lengths and body biases."""
    run = ngspice.run(folder, threshold_deck(model, corner_name), devices.spiceinit(), 120, StressError)
    reason = ngspice.failure(run.output)
    if reason:
        raise StressError(f"{shown(folder)}: ngspice failed ({reason})")
    rows = np.loadtxt(Path(folder) / "table.txt", skiprows=1)
    gate = np.abs(rows[:, 0])
    body = rows[:, 1]
    highest = 0.0
    for index, length in enumerate(THRESHOLD_LENGTHS_UM[model]):
        target = THRESHOLD_CURRENT_A * THRESHOLD_WIDTH_UM / length
        current = np.abs(rows[:, 2 + index])
        for bias in np.unique(np.round(body, 6)):
            chosen = np.isclose(body, bias)
            above = np.nonzero(current[chosen] >= target)[0]
            if len(above) == 0 or above[0] == 0:
                raise StressError(f"{model} at {corner_name}: no threshold crossing at L {length:g} um, VB {bias:g} V")
            low, high = above[0] - 1, above[0]
            swept, flowing = gate[chosen], current[chosen]
            crossing = swept[low] + (swept[high] - swept[low]) * (
                np.log(target / flowing[low]) / np.log(flowing[high] / flowing[low]))
            highest = max(highest, float(crossing))
    return highest


# Command

@dataclass
class Result:
    findings: list
    others: list
    plots: int
    soa_sources: dict

    @property
    def over(self):
        return [finding for finding in self.findings if min(finding.margins().values()) < 0]


def check(waves_path, netlist_path):
    soa, sources = soa_values()
    netlist = read_netlist(netlist_path)
    transistors, others = flatten(netlist)
    if not transistors:
        raise StressError(f"netlist {shown(netlist_path)}: no MOS device of the kit to judge")
    plots = read_waves(waves_path)
    findings = judge(transistors, plots, soa)
    return Result(findings, others, len(plots), sources)
