"""hv NMOS power switch"""

from dataclasses import dataclass

from laygo2.object.database import Design

from . import kit, tech
from .tech import pin, rect

# clearances in nm
TGO_OVER_ACTIV = 270
TGO_TO_TAP = 300
TAP_WIDTH = 780
TAP_GAP = 100
BUS_SPLIT = 150
BUS_MARGIN = 100
CUT_MARGIN = 60
CUT_PITCH = 410
STRIP_HALF = 105
GATE_BAR = (100, 480)
GATE_CONTACT = (250, 410)
GATE_METAL = (200, 460)
TGO_ABOVE = 800
METAL1_SPACE = 220


@dataclass
class SwitchLayout:
    design: Design
    width: int
    height: int
    source_bus: tuple
    drain_bus: tuple
    gate_bar: tuple
    tap_bottom: tuple
    tap_left: tuple
    tap_right: tuple
    strips: list


def ring(switch):
    """Kit values, active box, strips, gates and the substrate ring's inner and outer boxes of a switch."""
    values = {"w": round(float(switch.width_um), 4), "l": round(float(switch.length_um), 4), "ng": int(switch.fingers)}
    _, shapes = kit.geometry("nmosHV", values)
    activ = shapes[tech.LAYERS["Activ"]["drawing"]]
    strips = shapes[tech.LAYERS["Metal1"]["drawing"]]
    gates = shapes[tech.LAYERS["GatPoly"]["drawing"]]
    if len(activ) != 1 or len(strips) != values["ng"] + 1 or len(gates) != values["ng"]:
        raise ValueError(f"unexpected nmosHV geometry for {values}: {len(strips)} strips, {len(gates)} gates")
    ax0, ay0, ax1, ay1 = activ[0]

    # ring of substrate taps around the thick-oxide area
    inner = (ax0 - TGO_OVER_ACTIV - TGO_TO_TAP, ay0 - TGO_ABOVE - TGO_TO_TAP,
             ax1 + TGO_OVER_ACTIV + TGO_TO_TAP, ay1 + TGO_ABOVE + TGO_TO_TAP)
    outer = (inner[0] - TAP_WIDTH, inner[1] - TAP_WIDTH, inner[2] + TAP_WIDTH, inner[3] + TAP_WIDTH)
    return values, activ[0], strips, gates, inner, outer


def outline_um(switch):
    """Width and height of the switch's ring in um, as generate draws it."""
    outer = ring(switch)[-1]
    return (outer[2] - outer[0]) / 1000.0, (outer[3] - outer[1]) / 1000.0


def generate(name, switch):
    """One multi-finger sg13_hv_nmos with its bars, buses and substrate ring, origin at the ring's corner."""
    values, activ, strips, gates, inner, outer = ring(switch)
    ax0, ay0, ax1, ay1 = activ
    finger = ay1 - ay0
    shift_x, shift_y = -outer[0], -outer[1]

    def moved(box):
        return (box[0] + shift_x, box[1] + shift_y, box[2] + shift_x, box[3] + shift_y)

    design = Design(name=name, libname=tech.LIBRARY)
    placement = tech.placement_grid()
    transistor = tech.device("nmosHV", values).generate(name="switch", params=values)
    design.place(inst=transistor, grid=placement, mn=[shift_x // 5, shift_y // 5])

    # source and drain strips
    strip_boxes = []
    for index, (x0, y0, x1, y1) in enumerate(strips):
        centre = (x0 + x1) // 2
        strip_boxes.append(moved((centre - STRIP_HALF, ay0, centre + STRIP_HALF, ay1)))
        rect(design, "Metal1", strip_boxes[-1])
        if index % 2 == 0:
            low, high = ay0 + BUS_MARGIN + CUT_MARGIN, ay0 + finger // 2 - BUS_SPLIT - CUT_MARGIN
        else:
            low, high = ay0 + finger // 2 + BUS_SPLIT + CUT_MARGIN, ay1 - BUS_MARGIN - CUT_MARGIN
        y = low
        while y + 190 <= high:
            rect(design, "Via1", moved((centre - 95, y, centre + 95, y + 190)))
            y += CUT_PITCH
    left = (strips[0][0] + strips[0][2]) // 2 - STRIP_HALF - BUS_MARGIN
    right = (strips[-1][0] + strips[-1][2]) // 2 + STRIP_HALF + BUS_MARGIN
    source_bus = moved((left, ay0 + BUS_MARGIN, right, ay0 + finger // 2 - BUS_SPLIT))
    drain_bus = moved((left, ay0 + finger // 2 + BUS_SPLIT, right, ay1 - BUS_MARGIN))
    rect(design, "Metal2", source_bus)
    rect(design, "Metal2", drain_bus)

    # Contact the gate poly at both ends of the fingers, as the kit's model assumes
    # (ngcon = 2). Metal1 beside the outer strips joins the two bars below.
    gx0, gx1 = gates[0][0], gates[-1][2]
    centres = [(g[0] + g[2]) // 2 for g in gates]
    bars = []
    for edge, sign in ((ay1, 1), (ay0, -1)):

        def span(offsets):
            first, second = edge + sign * offsets[0], edge + sign * offsets[1]
            return min(first, second), max(first, second)

        bar_low, bar_high = span(GATE_BAR)
        rect(design, "GatPoly", moved((gx0, bar_low, gx1, bar_high)))
        contact_low, contact_high = span(GATE_CONTACT)
        for centre in centres:
            rect(design, "Cont", moved((centre - 80, contact_low, centre + 80, contact_high)))
        metal_low, metal_high = span(GATE_METAL)
        bar = moved((centres[0] - 80 - 50, metal_low, centres[-1] + 80 + 50, metal_high))
        rect(design, "Metal1", bar)
        rect(design, "Metal2", bar)
        middle = (metal_low + metal_high) // 2
        for first, second in zip(centres, centres[1:]):
            between = (first + second) // 2
            rect(design, "Via1", moved((between - 95, middle - 95, between + 95, middle + 95)))
        bars.append(bar)
    gate_bar = bars[0]
    rect(design, "ThickGateOx", moved((ax0 - TGO_OVER_ACTIV, ay0 - TGO_ABOVE, ax1 + TGO_OVER_ACTIV, ay1 + TGO_ABOVE)))

    # substrate ring from four kit taps, joined at the corners
    width_x = outer[2] - outer[0]
    side = inner[3] - inner[1] - 2 * TAP_GAP
    pieces = {
        "tap_bottom": ((outer[0], outer[1]), width_x, TAP_WIDTH),
        "tap_top": ((outer[0], inner[3]), width_x, TAP_WIDTH),
        "tap_left": ((outer[0], inner[1] + TAP_GAP), TAP_WIDTH, side),
        "tap_right": ((inner[2], inner[1] + TAP_GAP), TAP_WIDTH, side),
    }
    metal = {}
    for piece, ((x, y), w, l) in pieces.items():
        tap_values = {"w": w / 1000.0, "l": l / 1000.0}
        tap = tech.device("ptap1", tap_values).generate(name=piece, params=tap_values)
        design.place(inst=tap, grid=placement, mn=[(x + shift_x) // 5, (y + shift_y) // 5])
        _, tap_shapes = kit.geometry("ptap1", tap_values)
        mx0, my0, mx1, my1 = tap_shapes[tech.LAYERS["Metal1"]["drawing"]][0]
        metal[piece] = moved((x + mx0, y + my0, x + mx1, y + my1))
    for x0, x1, side_piece in ((outer[0], inner[0], "tap_left"), (inner[2], outer[2], "tap_right")):
        for y0, y1 in ((inner[1], inner[1] + TAP_GAP), (inner[3] - TAP_GAP, inner[3])):
            rect(design, "Activ", moved((x0, y0, x1, y1)))
            rect(design, "pSD", moved((x0 - 30, y0 - 30, x1 + 30, y1 + 30)))
        mx0, my0, mx1, my1 = metal[side_piece]
        rect(design, "Metal1", (mx0, metal["tap_bottom"][1], mx1, my0 + 200))
        rect(design, "Metal1", (mx0, my1 - 200, mx1, metal["tap_top"][3]))

    # gate bars joined on both sides
    sides = ((metal["tap_left"][2] + METAL1_SPACE, strip_boxes[0][0] - METAL1_SPACE),
             (strip_boxes[-1][2] + METAL1_SPACE, metal["tap_right"][0] - METAL1_SPACE))
    for x0, x1 in sides:
        rect(design, "Metal1", (x0, bars[1][1], x1, bars[0][3]))
        for bar in bars:
            rect(design, "Metal1", (min(x0, bar[0]), bar[1], max(x1, bar[2]), bar[3]))

    width, height = outer[2] - outer[0], outer[3] - outer[1]
    rect(design, "prBoundary", (0, 0, width, height))
    return SwitchLayout(design, width, height, source_bus, drain_bus, gate_bar,
                        metal["tap_bottom"], metal["tap_left"], metal["tap_right"], strip_boxes)


def cell(name, switch):
    layout = generate(name, switch)
    design = layout.design
    pin(design, "D", "Metal2", layout.drain_bus)
    pin(design, "S", "Metal2", layout.source_bus)
    pin(design, "G", "Metal2", layout.gate_bar)
    pin(design, "VSS", "Metal1", layout.tap_bottom)
    return layout
