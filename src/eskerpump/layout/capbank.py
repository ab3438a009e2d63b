"""MIM capacitor bank"""

import math
from dataclasses import dataclass

from laygo2.object.database import Design

from . import kit, tech
from .tech import cut_array, pin, rect

UNIT_GAP = 2000
PLATE_MARGIN = 600
TAB = 4000
# TopMetal2 wider than 30 um needs slits, so the top plates are joined by a comb
STRIP = 20000
# Keep the comb's slots 5 um wide. Rule TM2.bR asks 5 um beside TopMetal2 wider than 5 um
# over a run of more than 50 um, and the kit's deck does not flag a slot inside one shape.
STRIP_GAP = 5000


@dataclass
class CapBankLayout:
    design: Design
    width: int
    height: int
    bottom_plate: tuple
    bottom_tab: tuple
    top_plate: tuple
    mim_area_um2: float


def unit_array(bank):
    """Unit values, MIM and top-plate shapes, columns, rows and pitch of a bank, from the kit's cmim."""
    side_um = int(round(bank.side_um * 1000)) / 1000.0
    values = {"w": side_um, "l": side_um}
    _, shapes = kit.geometry("cmim", values)
    mim = shapes[tech.LAYERS["MIM"]["drawing"]]
    top = shapes[tech.LAYERS["TopMetal1"]["drawing"]]
    if len(mim) != 1 or len(top) != 1:
        raise ValueError(f"unexpected cmim geometry for {values}")
    columns, rows = grid(bank.units)
    pitch = (mim[0][2] - mim[0][0]) + UNIT_GAP
    return values, mim[0], top, columns, rows, pitch


def grid(units):
    """Columns and rows of a bank, full where a grid of at most three to one holds every unit.

    An empty place in the grid would leave Metal5 of the bottom plate wider than 30 um with no
    MIM over it, which rule Slt.c.M5 then asks to slit."""
    square = math.ceil(math.sqrt(units))
    for columns in range(square, 3 * square + 1):
        if units % columns == 0 and columns <= 3 * (units // columns):
            return columns, units // columns
    return square, math.ceil(units / square)


def outline_um(bank, pitch=None):
    """Width and height of the bank's bottom plate in um, as generate draws it.

    pitch, where given, stands in for the one read from the kit's cmim."""
    if pitch is None:
        _, _, _, columns, rows, pitch = unit_array(bank)
    else:
        columns, rows = grid(bank.units)
    width = columns * pitch - UNIT_GAP + 2 * PLATE_MARGIN
    height = TAB + rows * pitch - UNIT_GAP + 2 * PLATE_MARGIN
    return width / 1000.0, height / 1000.0


def estimated_outline_um(bank):
    """The outline with the MIM drawn at the unit's side, which the kit's cmim does, without calling it.

    The sizing reads thousands of banks, and each call of the PCell takes a third of a second."""
    return outline_um(bank, int(round(bank.side_um * 1000)) + UNIT_GAP)


def generate(name, bank):
    """Units of cap_cmim on a square-ish array; Metal5 bottoms merged, tops joined on TopMetal2."""
    values, (mx0, my0, mx1, my1), top, columns, rows, pitch = unit_array(bank)

    design = Design(name=name, libname=tech.LIBRARY)
    placement = tech.placement_grid()
    origin_x = PLATE_MARGIN - mx0
    origin_y = TAB + PLATE_MARGIN - my0
    array_width = columns * pitch - UNIT_GAP
    array_height = rows * pitch - UNIT_GAP
    left, bottom = PLATE_MARGIN, TAB + PLATE_MARGIN
    count = math.ceil((array_width + STRIP_GAP) / (STRIP + STRIP_GAP))
    strip_width = (array_width - (count - 1) * STRIP_GAP) // count // 5 * 5
    step = strip_width + STRIP_GAP
    strips = [(left + i * step, bottom, left + i * step + strip_width, bottom + array_height) for i in range(count)]
    placed = 0
    for row in range(rows):
        for column in range(columns):
            if placed == bank.units:
                break
            unit = tech.device("cmim", values).generate(name=f"unit_{placed}", params=values)
            x = origin_x + column * pitch
            y = origin_y + row * pitch
            design.place(inst=unit, grid=placement, mn=[x // 5, y // 5])
            tx0, ty0, tx1, ty1 = top[0]
            for sx0, sy0, sx1, sy1 in strips:
                box = (max(sx0, x + tx0), max(sy0, y + ty0), min(sx1, x + tx1), min(sy1, y + ty1))
                if box[2] - box[0] >= 2000 and box[3] - box[1] >= 2000:
                    cut_array(design, "TopVia2", box)
            placed += 1
    width = array_width + 2 * PLATE_MARGIN
    height = TAB + array_height + 2 * PLATE_MARGIN
    bottom_plate = (0, 0, width, height)
    bottom_tab = (0, 0, width, TAB)
    top_plate = (left, bottom, left + array_width, bottom + STRIP)
    rect(design, "Metal5", bottom_plate)
    for strip in strips:
        rect(design, "TopMetal2", strip)
    rect(design, "TopMetal2", top_plate)
    rect(design, "prBoundary", (0, 0, width, height))
    area = bank.units * values["w"] * values["l"]
    return CapBankLayout(design, width, height, bottom_plate, bottom_tab, top_plate, area)


def cell(name, bank):
    layout = generate(name, bank)
    pin(layout.design, "TOP", "TopMetal2", layout.top_plate)
    pin(layout.design, "BOT", "Metal5", layout.bottom_tab)
    return layout
