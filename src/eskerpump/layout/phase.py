"""One phase of the power stage"""

from laygo2.object.database import Design

from . import capbank, switch, tech
from .tech import cut_array, pin, rect, stack

SWITCH_GAP = 3000
TRUNK = 3000
TRUNK_GAP = 1500
STRAP = 2000
STRAP_GAP = 1000
STRAPS_PER_BUS = 3
STACK = 5000
STACK_CLEARANCE = 3000

# nets of each switch's upper and lower bus once placed; S1 is mirrored so that CT lies above
ROW = [
    ("s1", "G1", True, "CT", "VIN"),
    ("s2", "G2", False, "CT", "VOUT"),
    ("s3", "G3", False, "CB", "VOUT"),
    ("s4", "G4", False, "CB", "VSS"),
]
UPPER = ["CT", "CB"]
LOWER = ["VIN", "VOUT", "VSS"]


def _placed(box, x, y, height, mirrored):
    x0, y0, x1, y1 = box
    if mirrored:
        y0, y1 = height - y1, height - y0
    return (x0 + x, y0 + y, x1 + x, y1 + y)


def segments(design_point):
    """The row's switch cells in order, each wide segment right of its narrow one on the same nets."""
    cells = []
    for key, gate, mirrored, upper, lower in ROW:
        power_switch = design_point.switches[key]
        cells.append((key, power_switch, gate, mirrored, upper, lower))
        if power_switch.segmented:
            cells.append((f"{key}w", power_switch.wide_segment, f"{gate}W", mirrored, upper, lower))
    return cells


def generate(name, design_point):
    layout = Design(name=name, libname=tech.LIBRARY)
    placement = tech.placement_grid()
    straps = tech.strap_grid(5, 5, STRAP, TRUNK, "Metal3", "Metal4",
                             tech.crossing_template("Metal3", "Metal4", STRAP, TRUNK))

    # switch cells
    row = segments(design_point)
    switches = {}
    for key, power_switch, _, _, _, _ in row:
        switches[key] = switch.generate(f"{name}_{key}", power_switch)
    height = max(s.height for s in switches.values())
    row_width = sum(s.width for s in switches.values()) + SWITCH_GAP * (len(row) - 1)

    # floor plan from the bottom up
    row_x = STACK + STACK_CLEARANCE + 2000
    trunk_y = {}
    y = 0
    for net in reversed(LOWER):
        trunk_y[net] = y
        y += TRUNK + TRUNK_GAP
    row_y = y
    y = row_y + height + TRUNK_GAP
    for net in UPPER:
        trunk_y[net] = y
        y += TRUNK + TRUNK_GAP
    trunk_x = {net: (row_x, row_x + row_width) for net in LOWER + UPPER}
    trunk_x["CT"] = (0, row_x + row_width)

    # capacitor bank, its bottom tab over the CB trunk
    bank = capbank.generate(f"{name}_cf", design_point.flying)
    bank_x = row_x
    bank_y = trunk_y["CB"] - (capbank.TAB - TRUNK) // 2
    bank_template = bank.design.export_to_template(libname=tech.LIBRARY, cellname=bank.design.name)
    layout.place(inst=bank_template.generate(name="cf"), grid=placement, mn=[bank_x // 5, bank_y // 5])
    width = max(row_x + row_width, bank_x + bank.width)

    # trunks
    for net, y0 in trunk_y.items():
        x0, x1 = trunk_x[net]
        centre = y0 + TRUNK // 2
        layout.route(grid=straps, mn=[[(x0 + STRAP // 2) // 5, centre // 5], [(x1 - STRAP // 2) // 5, centre // 5]])

    # switches and their straps
    x = row_x
    for key, _, gate, mirrored, upper, lower in row:
        placed = switches[key]
        template = placed.design.export_to_template(libname=tech.LIBRARY, cellname=placed.design.name)
        instance = template.generate(name=key, transform="MX" if mirrored else "R0")
        origin_y = row_y + placed.height if mirrored else row_y
        layout.place(inst=instance, grid=placement, mn=[x // 5, origin_y // 5])

        def at(box):
            return _placed(box, x, row_y, placed.height, mirrored)

        source, drain = at(placed.source_bus), at(placed.drain_bus)
        upper_bus, lower_bus = (source, drain) if mirrored else (drain, source)
        # interleave the straps of both buses, which would merge where they overlap in x
        count = max(1, min(STRAPS_PER_BUS, (upper_bus[2] - upper_bus[0]) // (2 * (STRAP + STRAP_GAP))))
        for bus, net, slot in ((upper_bus, upper, 0), (lower_bus, lower, 1)):
            span = bus[2] - bus[0]
            if span < STRAP:
                raise ValueError(f"{name}: the buses of {key} are {span} nm wide, narrower than a "
                                 f"{STRAP} nm strap; give it at least two fingers")
            for index in range(count):
                position = 2 * index + slot
                centre_x = bus[0] + span * (2 * position + 1) // (4 * count)
                # Keep the strap over its bus. On a bus of two to four fingers the
                # interleaved position leaves Via2 outside Metal2 and Metal3 beside the tap riser.
                centre_x = min(max(centre_x, bus[0] + STRAP // 2), bus[2] - STRAP // 2) // 5 * 5
                bus_centre = (bus[1] + bus[3]) // 2 // 5 * 5
                trunk_centre = trunk_y[net] + TRUNK // 2
                layout.route(grid=straps, mn=[[centre_x // 5, bus_centre // 5], [centre_x // 5, trunk_centre // 5]],
                             via_tag=[False, True])
                rect(layout, "Metal3", (centre_x - STRAP // 2, bus[1], centre_x + STRAP // 2, bus[3]))
                cut_array(layout, "Via2", (centre_x - STRAP // 2, bus[1], centre_x + STRAP // 2, bus[3]))
        pin(layout, gate, "Metal2", at(placed.gate_bar))

        # substrate ring to the VSS trunk at both sides
        for piece in (placed.tap_left, placed.tap_right):
            px0, py0, px1, py1 = at(piece)
            landing = (px0, py0 + 300, px1, py0 + 1800)
            stack(layout, "Metal1", "Metal3", landing)
            rect(layout, "Metal3", (px0, trunk_y["VSS"], px1, landing[3]))
            cut_array(layout, "Via3", (px0, trunk_y["VSS"], px1, trunk_y["VSS"] + TRUNK))
        x += placed.width + SWITCH_GAP

    # bottom plate to CB through the tab
    tab_x0 = max(bank_x, trunk_x["CB"][0])
    tab_x1 = min(bank_x + bank.width, trunk_x["CB"][1])
    cut_array(layout, "Via4", (tab_x0, trunk_y["CB"], tab_x1, trunk_y["CB"] + TRUNK))

    # top plate to CT through a stack left of the bank
    bar = bank.top_plate
    bar_y0, bar_y1 = bank_y + bar[1], bank_y + bar[3]
    stack_box = (0, bar_y0, STACK, bar_y0 + STACK)
    rect(layout, "TopMetal2", (0, bar_y0, bank_x + bar[0] + 1000, bar_y1))
    stack(layout, "Metal4", "TopMetal2", stack_box)
    rect(layout, "Metal4", (0, trunk_y["CT"], STACK, stack_box[3]))

    height_total = max(bank_y + bank.height, stack_box[3])
    rect(layout, "prBoundary", (0, 0, width, height_total))
    for net in LOWER + UPPER:
        x0, x1 = trunk_x[net]
        pin(layout, net, "Metal4", (x1 - 3 * STRAP, trunk_y[net], x1, trunk_y[net] + TRUNK))
    return layout, list(switches.values()), bank


def cells(name, design_point):
    """The phase and every cell below it, children first."""
    layout, parts, bank = generate(name, design_point)
    return [p.design for p in parts] + [bank.design, layout]
