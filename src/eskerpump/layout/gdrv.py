"""Gate drivers of one phase"""

from dataclasses import dataclass, field

from laygo2.object.database import Design

from . import kit, tech
from .tech import cut_array, pin, rect, stack

ACTIV = tech.LAYERS["Activ"]["drawing"]
POLY = tech.LAYERS["GatPoly"]["drawing"]
METAL1 = tech.LAYERS["Metal1"]["drawing"]
DEVICES = {True: ("nmosHV", "pmosHV"), False: ("nmos", "pmos")}

# row from its bottom, in nm
TAP_Y = 300
TAP = 1000
LOW_RAIL = (1600, 3600)
RAIL = 2000
RAIL_GAP = 500
# NMOS activ top to PMOS activ bottom, which holds both gate bars and the NWell's edge
GATE_GAP = 1400
WELL_ENCLOSURE = 620
ROW_GAP = 700
LV_TO_HV = 1000

# gate bar offsets from the activ edge
GATE_BAR = (100, 480)
GATE_CONTACT = (250, 410)
GATE_POLY_BEYOND = 150
BLOCK_INSET = 200
BLOCK_BEYOND = 200

STRIP_HALF = 105
DRAIN_SPAN = 450
BUS_MIN = 330
BUS_MAX = 2000
VIA_PITCH = 410
STRAP = 1000
STRAP_GAP = 400
ITEM_GAP = 600
ITEM_MARGIN = 1000
VIA_LANDING = 600
STACK_WIDTH = 800

# Wires that carry a switch gate's charge. The last stage of a chain sources and sinks a few mA
# at its edges, so its strap, its output and every supply are 2 um or wider.
OUTPUT = 2000
TRUNK = 3000
TRUNK_GAP = 1500
PIN = 2000
WIDTH_STEP = 1000
ASPECT = 2

DOMAINS = {"s1": ("CT", "BS1"), "s2": ("VOUT", "VIN"), "s3": ("CB", "BS3"), "s4": ("VSS", "VDRV")}
ORDER = ["s4", "s2", "s3", "s1"]


@dataclass
class Placed:
    activ: tuple
    strips: list
    gates: list
    finger: int


@dataclass
class Item:
    left: int
    right: int
    block: tuple
    strap: tuple = None
    bus: tuple = None


@dataclass
class Row:
    name: str
    domain: str
    hv: bool
    low: str
    high: str
    groups: list = field(default_factory=list)
    nmos_finger: int = 0
    pmos_finger: int = 0
    bottom: int = 0
    items: list = field(default_factory=list)

    @property
    def nmos_top(self):
        return self.bottom + LOW_RAIL[1] + RAIL_GAP + max(self.nmos_finger, DRAIN_SPAN)

    @property
    def pmos_bottom(self):
        return self.nmos_top + GATE_GAP

    @property
    def high_rail(self):
        bottom = self.pmos_bottom + max(self.pmos_finger, DRAIN_SPAN) + RAIL_GAP
        return (bottom, bottom + RAIL)

    @property
    def gate_level(self):
        return (self.nmos_top + BLOCK_INSET, self.pmos_bottom - BLOCK_INSET)

    @property
    def top(self):
        return self.high_rail[1] + WELL_ENCLOSURE + ROW_GAP


def grid(value):
    return int(value) // 5 * 5


def values_of(width_um, fingers, length_um):
    return {"w": round(float(width_um), 4), "l": round(float(length_um), 4), "ng": int(fingers)}


def finger_of(name, values):
    _, shapes = kit.geometry(name, values)
    ax0, ay0, ax1, ay1 = shapes[ACTIV][0]
    return ay1 - ay0


class Drawing:
    def __init__(self, name):
        self.design = Design(name=name, libname=tech.LIBRARY)
        self.placement = tech.placement_grid()
        self.count = 0

    def instance(self, name, values, x, y):
        self.count += 1
        template = tech.device(name, values)
        instance = template.generate(name=f"{name}_{self.count}", params=values)
        self.design.place(inst=instance, grid=self.placement, mn=[x // 5, y // 5])

    def transistor(self, name, values, left, bottom):
        """One kit MOS with its activ's lower left corner at (left, bottom)."""
        _, shapes = kit.geometry(name, values)
        activ, strips, gates = shapes[ACTIV], shapes[METAL1], shapes[POLY]
        if len(activ) != 1 or len(strips) != values["ng"] + 1 or len(gates) != values["ng"]:
            raise ValueError(f"unexpected {name} geometry for {values}: {len(strips)} strips, {len(gates)} gates")
        ax0, ay0, ax1, ay1 = activ[0]
        dx, dy = left - ax0, bottom - ay0
        self.instance(name, values, dx, dy)
        return Placed((left, bottom, ax1 + dx, ay1 + dy),
                      [(s[0] + s[2]) // 2 + dx for s in strips],
                      [(g[0] + dx, g[2] + dx) for g in gates],
                      ay1 - ay0)

    def gate_bar(self, device, edge, sign):
        """Poly bar with a contact on every finger, beyond the activ edge on side sign."""

        def span(offsets):
            first, second = edge + sign * offsets[0], edge + sign * offsets[1]
            return min(first, second), max(first, second)

        centres = [(g0 + g1) // 2 for g0, g1 in device.gates]
        low, high = span(GATE_BAR)
        x0 = min(device.gates[0][0], centres[0] - GATE_POLY_BEYOND)
        x1 = max(device.gates[-1][1], centres[-1] + GATE_POLY_BEYOND)
        rect(self.design, "GatPoly", (x0, low, x1, high))
        low, high = span(GATE_CONTACT)
        for centre in centres:
            rect(self.design, "Cont", (centre - 80, low, centre + 80, high))
        return centres

    def strip(self, centre, low, high):
        rect(self.design, "Metal1", (centre - STRIP_HALF, low, centre + STRIP_HALF, high))

    def drain_bus(self, device, low, high, right):
        """Drain strips over [low, high], joined on Metal2 from the first drain to x = right."""
        height = max(BUS_MIN, min(high - low - 200, BUS_MAX)) // 10 * 10
        middle = grid((low + high) // 2)
        bus_low, bus_high = middle - height // 2, middle + height // 2
        vias = max(1, (height - 120 - 190) // VIA_PITCH + 1)
        start = middle - ((vias - 1) * VIA_PITCH + 190) // 2
        drains = device.strips[1::2]
        for centre in drains:
            self.strip(centre, low, high)
            for index in range(vias):
                y = start + index * VIA_PITCH
                rect(self.design, "Via1", (centre - 95, y, centre + 95, y + 190))
        left = min(drains[0] - 200, right)
        right = max(drains[-1] + 200, right)
        bus = (left, bus_low, right, bus_high)
        rect(self.design, "Metal2", bus)
        return bus


def inverter(drawing, row, stage, left, strap_side="right", strap=STRAP):
    """One stage between the row's rails; returns its extent, gate block and output strap."""
    nmos_name, pmos_name = DEVICES[row.hv]
    nmos_values = values_of(stage.nmos_width_um, stage.nmos_fingers, stage.length_um)
    pmos_values = values_of(stage.pmos_width_um, stage.pmos_fingers, stage.length_um)
    devices_left = left + strap + ITEM_GAP if strap_side == "left" else left
    nmos_finger = finger_of(nmos_name, nmos_values)
    nmos = drawing.transistor(nmos_name, nmos_values, devices_left, row.nmos_top - nmos_finger)
    pmos = drawing.transistor(pmos_name, pmos_values, devices_left, row.pmos_bottom)
    if strap_side == "left":
        strap_x = (left, left + strap)
    else:
        strap_x0 = grid(max(nmos.activ[2], pmos.activ[2]) + STRAP_GAP)
        strap_x = (strap_x0, strap_x0 + strap)
    reach = strap_x[1] if strap_side == "right" else strap_x[0]

    # sources to the rails
    for centre in nmos.strips[0::2]:
        drawing.strip(centre, row.bottom + LOW_RAIL[1], row.nmos_top)
    for centre in pmos.strips[0::2]:
        drawing.strip(centre, row.pmos_bottom, row.high_rail[0])

    # drains to the strap
    nmos_bus = drawing.drain_bus(nmos, row.nmos_top - max(nmos.finger, DRAIN_SPAN), row.nmos_top, reach)
    pmos_bus = drawing.drain_bus(pmos, row.pmos_bottom, row.pmos_bottom + max(pmos.finger, DRAIN_SPAN), reach)
    strap_box = (strap_x[0], nmos_bus[1], strap_x[1], pmos_bus[3])
    rect(drawing.design, "Metal2", strap_box)

    # gates
    centres = drawing.gate_bar(nmos, row.nmos_top, 1) + drawing.gate_bar(pmos, row.pmos_bottom, -1)
    low, high = row.gate_level
    block = (min(centres) - BLOCK_BEYOND, low, max(centres) + BLOCK_BEYOND, high)
    rect(drawing.design, "Metal1", block)
    right = max(strap_x[1], nmos.activ[2], pmos.activ[2])
    return Item(left, right, block, strap_box)


def pmos_switch(drawing, row, switch, left):
    """Refill PMOS: sources to the high rail, drains on a Metal2 bus, gate block above the empty NMOS place."""
    values = values_of(switch.width_um, switch.fingers, switch.length_um)
    device = drawing.transistor(DEVICES[True][1], values, left, row.pmos_bottom)
    for centre in device.strips[0::2]:
        drawing.strip(centre, row.pmos_bottom, row.high_rail[0])
    bus = drawing.drain_bus(device, row.pmos_bottom, row.pmos_bottom + max(device.finger, DRAIN_SPAN), left)
    centres = drawing.gate_bar(device, row.pmos_bottom, -1)
    low, high = row.gate_level
    block = (min(centres) - BLOCK_BEYOND, low, max(centres) + BLOCK_BEYOND, high)
    rect(drawing.design, "Metal1", block)
    return Item(left, device.activ[2], block, bus=bus)


def capacitor_unit(drawing, row, unit, left):
    """hv PMOS capacitor: every strip to the high rail, gate block down to the low rail."""
    width, fingers, length = unit
    values = values_of(width, fingers, length)
    device = drawing.transistor(DEVICES[True][1], values, left, row.pmos_bottom)
    for centre in device.strips:
        drawing.strip(centre, row.pmos_bottom, row.high_rail[0])
    centres = drawing.gate_bar(device, row.pmos_bottom, -1)
    block = (min(centres) - BLOCK_BEYOND, row.bottom + LOW_RAIL[0], max(centres) + BLOCK_BEYOND,
             row.gate_level[1])
    rect(drawing.design, "Metal1", block)
    return Item(left, device.activ[2], block)


def port(prefix, chain):
    """Port of a chain: s1 gives IN1 or G1, s1w gives IN1W or G1W."""
    return f"{prefix}{chain[1]}{'W' if chain.endswith('w') else ''}"


def gate_line(design, row, start, end):
    low, high = row.gate_level
    rect(design, "Metal2", (min(start, end), low, max(start, end), high))


def landing(design, block, side):
    """Via1 array on a gate block's left or right end."""
    if side == "left":
        box = (block[0], block[1], min(block[2], block[0] + VIA_LANDING), block[3])
    else:
        box = (max(block[0], block[2] - VIA_LANDING), block[1], block[2], block[3])
    cut_array(design, "Via1", box)
    return box


def input_stack(design, block, side):
    """Metal1 to Metal4 at a gate block's end, where the input's pin sits."""
    width = min(STACK_WIDTH, block[2] - block[0])
    if side == "left":
        box = (block[0], block[1], block[0] + width, block[3])
    else:
        box = (block[2] - width, block[1], block[2], block[3])
    stack(design, "Metal1", "Metal4", box)
    return box


@dataclass
class Group:
    kind: str
    key: str
    content: object
    width: int = 0
    fingers: tuple = (0, 0)


@dataclass
class Drawn:
    right: int
    items: list
    pins: list = field(default_factory=list)
    bus: tuple = None


def draw_group(drawing, row, group, left, unit):
    """One chain, refill or bootstrap unit from x = left, with the pins it carries."""
    design = drawing.design
    if group.kind == "chain":
        stages = group.content.stages
        items, pins = [], []
        x = left
        for index, stage in enumerate(stages):
            last = index == len(stages) - 1
            item = inverter(drawing, row, stage, x, strap=OUTPUT if last else STRAP)
            if items:
                box = landing(design, item.block, "left")
                gate_line(design, row, items[-1].strap[0], box[2])
            else:
                pins.append((port("IN", group.key), "Metal4", input_stack(design, item.block, "left")))
            items.append(item)
            x = item.right + ITEM_GAP

        # Lift the output to Metal3 over the whole strap, where the switch's gate is taken
        strap = items[-1].strap
        rect(design, "Metal3", strap)
        cut_array(design, "Via2", strap)
        pins.append((port("G", group.key), "Metal3", strap))
        return Drawn(items[-1].right, items, pins)
    if group.kind == "refill":
        switch = pmos_switch(drawing, row, group.content.switch, left)
        driver = inverter(drawing, row, group.content.inverter, switch.right + ITEM_GAP, strap_side="left")
        box = landing(design, switch.block, "right")
        gate_line(design, row, box[0], driver.strap[2])
        pins = [(f"R{group.key[1]}", "Metal4", input_stack(design, driver.block, "right"))]
        return Drawn(driver.right, [switch, driver], pins, switch.bus)
    item = capacitor_unit(drawing, row, unit, left)
    return Drawn(item.right, [item])


def domains_of(design_point):
    domains = dict(DOMAINS)
    domains["s2"] = ("VOUT", design_point.rails["s2"])
    domains["s4"] = ("VSS", design_point.rails["s4"])
    return domains


def groups_of(design_point, domain):
    """A domain's refill first, whose rail leaves on the left, then its chains and bootstrap units."""
    groups = []
    if domain in design_point.refills:
        groups.append(Group("refill", domain, design_point.refills[domain]))
    for key in (domain, f"{domain}w"):
        if key in design_point.drivers:
            groups.append(Group("chain", key, design_point.drivers[key]))
    for _ in range(design_point.bootstrap_units.get(domain, 0)):
        groups.append(Group("unit", domain, None))
    return groups


def fingers(row, group, unit):
    """Largest NMOS and PMOS finger of a group, which set the height of its row."""
    nmos_name, pmos_name = DEVICES[row.hv]
    if group.kind == "chain":
        stages = group.content.stages
    elif group.kind == "refill":
        stages = [group.content.inverter]
    else:
        return 0, finger_of(pmos_name, values_of(*unit))
    nmos = max(finger_of(nmos_name, values_of(s.nmos_width_um, s.nmos_fingers, s.length_um)) for s in stages)
    pmos = max(finger_of(pmos_name, values_of(s.pmos_width_um, s.pmos_fingers, s.length_um)) for s in stages)
    if group.kind == "refill":
        switch = group.content.switch
        pmos = max(pmos, finger_of(pmos_name, values_of(switch.width_um, switch.fingers, switch.length_um)))
    return nmos, pmos


def pack(domains, limit):
    """Rows of each domain's groups in order, none wider than limit unless one group is."""
    rows = []
    for domain, low, high, hv, groups in domains:
        width = 0
        row = None
        for group in groups:
            if row is None or width + group.width > limit:
                row = Row(f"{domain}_{len(rows)}", domain, hv, low, high)
                rows.append(row)
                width = 0
            row.groups.append(group)
            width += group.width
    return rows


def rows_of(design_point, unit):
    """Rows from the bottom up, packed at the row width that gives the smallest outline."""
    scratch = Drawing("scratch")
    domains = []
    for domain in ORDER:
        low, high = domains_of(design_point)[domain]
        groups = groups_of(design_point, domain)
        if not groups:
            continue
        hv = all(g.content.hv for g in groups if g.kind == "chain")
        for group in groups:
            trial = Row(domain, domain, hv, low, high)
            group.width = draw_group(scratch, trial, group, 0, unit).right + ITEM_GAP
            trial.nmos_finger, trial.pmos_finger = fingers(trial, group, unit)
            group.fingers = (trial.nmos_finger, trial.pmos_finger)
        domains.append((domain, low, high, hv, groups))

    # Try each row width from the widest group up, and keep the smallest outline of those
    # at most ASPECT times as tall as wide
    groups = [g for *_, found in domains for g in found]
    refill_rails = refill_rails_of(design_point)
    best = None
    for limit in range(max(g.width for g in groups), sum(g.width for g in groups) + WIDTH_STEP, WIDTH_STEP):
        rows = pack(domains, limit)
        for row in rows:
            row.nmos_finger = max(g.fingers[0] for g in row.groups)
            row.pmos_finger = max(g.fingers[1] for g in row.groups)
        height = stack_rows(rows)
        _, used = columns(spans_of(rows, refill_rails))
        width = used * (TRUNK + TRUNK_GAP) + TRUNK_GAP + max(sum(g.width for g in row.groups) for row in rows)
        score = (height > ASPECT * width, width * height)
        if best is None or score < best[0]:
            best = (score, rows)
    stack_rows(best[1])
    return best[1]


def refill_rails_of(design_point):
    return {"s1": design_point.rails["s1_refill"], "s3": "VIN"}


def stack_rows(rows):
    """Set each row's bottom from y = 0 up, with a gap where thin and thick oxide meet; returns the top."""
    y = 0
    for index, row in enumerate(rows):
        if index and row.hv != rows[index - 1].hv:
            y += LV_TO_HV
        row.bottom = y
        y = row.top
    return y


def rails(drawing, row, left, right):
    """Substrate taps, the domain's rails and well; returns each rail's Metal2 box by net."""
    design = drawing.design
    tap_left, tap_right = left + 300, right - 300
    drawing.instance("ptap1", {"w": (tap_right - tap_left) / 1000.0, "l": TAP / 1000.0},
                     tap_left, row.bottom + TAP_Y)
    well_left, well_right = left + 700, right - 700
    high_low, high_high = row.high_rail
    drawing.instance("ntap1", {"w": (well_right - well_left) / 1000.0, "l": TAP / 1000.0},
                     well_left, high_low + (RAIL - TAP) // 2)
    boxes = [
        ("VSS", (tap_left + 80, row.bottom + TAP_Y + 30, tap_right - 80, row.bottom + TAP_Y + TAP - 30)),
        (row.low, (left, row.bottom + LOW_RAIL[0], right, row.bottom + LOW_RAIL[1])),
        (row.high, (left, high_low, right, high_high)),
    ]
    for _, box in boxes:
        rect(design, "Metal1", box)
        rect(design, "Metal2", box)
        cut_array(design, "Via1", box)
    rect(design, "NWell", (left, row.pmos_bottom - WELL_ENCLOSURE, right, high_high + WELL_ENCLOSURE))

    # one pSD over every PMOS and its gate bar, so that no notch is left between stages
    first, last = row.items[0], row.items[-1]
    rect(design, "pSD", (first.left - 180, row.pmos_bottom - GATE_BAR[1] - 180,
                         last.right + 180, row.pmos_bottom + max(row.pmos_finger, DRAIN_SPAN) + 400))
    return boxes


def columns(spans):
    """Trunk column of each net, nets whose spans lie apart sharing one; VSS takes the first."""
    placed = []
    found = {}
    for net in sorted(spans, key=lambda n: (n != "VSS", spans[n][0])):
        low, high = spans[net]
        for index, taken in enumerate(placed):
            if all(high + TRUNK_GAP <= other_low or low >= other_high + TRUNK_GAP for other_low, other_high in taken):
                taken.append((low, high))
                found[net] = index
                break
        else:
            placed.append([(low, high)])
            found[net] = len(placed) - 1
    return found, len(placed)


def spans_of(rows, refill_rails):
    """Height over which each net's trunk meets the rails, from the rows' plan alone."""
    spans = {}

    def add(net, low, high):
        first, last = spans.get(net, (low, high))
        spans[net] = (min(first, low), max(last, high))

    for row in rows:
        add("VSS", row.bottom + TAP_Y, row.bottom + TAP_Y + TAP)
        add(row.low, row.bottom + LOW_RAIL[0], row.bottom + LOW_RAIL[1])
        add(row.high, *row.high_rail)
        for group in row.groups:
            if group.kind == "refill":
                add(refill_rails[group.key], row.pmos_bottom, row.high_rail[0])
    return spans


def generate(name, design_point, unit):
    drawing = Drawing(name)
    design = drawing.design
    rows = rows_of(design_point, unit)
    refill_rails = refill_rails_of(design_point)
    height = rows[-1].top

    # Share trunk columns between nets of rows apart, which keeps the cell narrow
    spans = spans_of(rows, refill_rails)
    column, used = columns(spans)
    trunks = {net: (TRUNK_GAP + index * (TRUNK + TRUNK_GAP), TRUNK_GAP + index * (TRUNK + TRUNK_GAP) + TRUNK)
              for net, index in column.items()}
    left = used * (TRUNK + TRUNK_GAP) + TRUNK_GAP

    # groups
    pins = []
    connections = []
    for row in rows:
        x = left + ITEM_MARGIN
        for group in row.groups:
            drawn = draw_group(drawing, row, group, x, unit)
            row.items += drawn.items
            pins += drawn.pins
            if drawn.bus is not None:
                connections.append((refill_rails[group.key], drawn.bus))
            x = drawn.right + ITEM_GAP
    right = max(item.right for row in rows for item in row.items) + ITEM_MARGIN

    # rails and trunks
    for row in rows:
        connections += rails(drawing, row, left, right)
        if row.hv:
            rect(design, "ThickGateOx", (left, row.bottom, right, row.top))
    for net, box in connections:
        x0, x1 = trunks[net]
        rect(design, "Metal2", (x0, box[1], box[0] + ITEM_MARGIN, box[3]))
        cut_array(design, "Via2", (x0, box[1], x1, box[3]))
    for net, (low, high) in spans.items():
        x0, x1 = trunks[net]
        rect(design, "Metal3", (x0, low, x1, high))
        pins.append((net, "Metal3", (x0, high - PIN, x1, high)))

    for net, layer, box in pins:
        pin(design, net, layer, box)
    rect(design, "prBoundary", (0, 0, right, height))
    return design, right, height


def cells(name, design_point, unit):
    """The driver cell and the cells below it, children first. It has none but the kit's PCells."""
    design, _, _ = generate(name, design_point, unit)
    return [design]
