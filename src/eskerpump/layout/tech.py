"""SG13G2 technology for laygo2"""

import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin, Rect, Text
from laygo2.object.template import NativeInstanceTemplate, ParameterizedInstanceTemplate

from . import kit

LIBRARY = "eskerpump"
PRIMITIVES = "eskerpump_tech"

LAYERS = {
    "Activ": {"drawing": (1, 0)},
    "GatPoly": {"drawing": (5, 0)},
    "Cont": {"drawing": (6, 0)},
    "Metal1": {"drawing": (8, 0), "pin": (8, 2), "text": (8, 25)},
    "Via1": {"drawing": (19, 0)},
    "Metal2": {"drawing": (10, 0), "pin": (10, 2), "text": (10, 25)},
    "Via2": {"drawing": (29, 0)},
    "Metal3": {"drawing": (30, 0), "pin": (30, 2), "text": (30, 25)},
    "Via3": {"drawing": (49, 0)},
    "Metal4": {"drawing": (50, 0), "pin": (50, 2), "text": (50, 25)},
    "Via4": {"drawing": (66, 0)},
    "Metal5": {"drawing": (67, 0), "pin": (67, 2), "text": (67, 25)},
    "TopVia1": {"drawing": (125, 0)},
    "TopMetal1": {"drawing": (126, 0), "pin": (126, 2), "text": (126, 25)},
    "TopVia2": {"drawing": (133, 0)},
    "TopMetal2": {"drawing": (134, 0), "pin": (134, 2), "text": (134, 25)},
    "pSD": {"drawing": (14, 0)},
    "NWell": {"drawing": (31, 0)},
    "ThickGateOx": {"drawing": (44, 0)},
    "MIM": {"drawing": (36, 0)},
    "prBoundary": {"drawing": (189, 4)},
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut layer between METALS[i] and METALS[i + 1]: size, space in arrays, enclosure by both metals
CUTS = [
    ("Via1", 190, 290, 60),
    ("Via2", 190, 290, 60),
    ("Via3", 190, 290, 60),
    ("Via4", 190, 290, 60),
    ("TopVia1", 420, 420, 420),
    ("TopVia2", 900, 1060, 500),
]

def rect(design, layer, box, purpose="drawing"):
    x0, y0, x1, y1 = (int(round(v)) for v in box)
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty {layer} box {box}")
    shape = Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, purpose])
    design.append(shape)
    return shape


def pin(design, name, layer, box):
    x0, y0, x1, y1 = (int(round(v)) for v in box)
    rect(design, layer, box)
    design.append(Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "pin"], netname=name, name=name))
    centre = [(x0 + x1) // 2, (y0 + y1) // 2]
    design.append(Text(xy=np.array([centre, centre]), layer=[layer, "text"], text=name))


def cut_cell(layer):
    size = {name: s for name, s, _, _ in CUTS}[layer]
    return NativeInstanceTemplate(
        libname=PRIMITIVES, cellname=layer.lower(), bbox=np.array([[0, 0], [size, size]])
    )


def _array(layer, box):
    _, size, space, margin = next(c for c in CUTS if c[0] == layer)
    x0, y0, x1, y1 = box
    pitch = size + space
    columns = int((x1 - x0 - 2 * margin - size) // pitch) + 1
    rows = int((y1 - y0 - 2 * margin - size) // pitch) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"box {box} is too small for one {layer}")
    start_x = x0 + ((x1 - x0 - (columns - 1) * pitch - size) // 2) // 5 * 5
    start_y = y0 + ((y1 - y0 - (rows - 1) * pitch - size) // 2) // 5 * 5
    return size, pitch, columns, rows, start_x, start_y


def cut_array(design, layer, box, name=None):
    """Fill box with cuts on the array pitch, keeping the enclosure margin of both metals."""
    _, pitch, columns, rows, start_x, start_y = _array(layer, box)
    instance = cut_cell(layer).generate(
        name=name, shape=np.array([columns, rows]), pitch=np.array([pitch, pitch])
    )
    instance.xy = np.array([start_x, start_y])
    design.append(instance)
    return instance


def stack(design, bottom, top, box):
    """Join metals bottom to top over box with cut arrays between each pair."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high + 1):
        rect(design, METALS[level], box)
    for level in range(low, high):
        cut_array(design, CUTS[level][0], box)


def device(name, values):
    """laygo2 template of one kit PCell variant, sized from the PCell itself."""

    def bbox(params):
        (x0, y0, x1, y1), _ = kit.geometry(name, params)
        return np.array([[x0, y0], [x1, y1]])

    def pins(params):
        return {}

    template = ParameterizedInstanceTemplate(libname=kit.LIBRARY, cellname=name, bbox_func=bbox, pins_func=pins)
    return template


def grid_1d(name, pitch, offsets):
    return OneDimGrid(name=name, scope=[0, pitch], elements=list(offsets))


def placement_grid(resolution=5):
    """Placement on the manufacturing grid of 5 nm."""
    return PlacementGrid(
        name="placement",
        vgrid=grid_1d("placement_x", resolution, [0]),
        hgrid=grid_1d("placement_y", resolution, [0]),
    )


def _layers(name, purpose="drawing"):
    return CircularMapping(elements=[[name, purpose]], dtype=object)


def strap_grid(vertical_pitch, horizontal_pitch, vertical_width, horizontal_width, vertical, horizontal, via):
    """Routing grid of straps on metal `vertical` and trunks on metal `horizontal`."""
    return RoutingGrid(
        name=f"{vertical}_{horizontal}",
        vgrid=grid_1d(f"{vertical}_x", vertical_pitch, [0]),
        hgrid=grid_1d(f"{horizontal}_y", horizontal_pitch, [0]),
        vwidth=CircularMapping([vertical_width]),
        hwidth=CircularMapping([horizontal_width]),
        vextension=CircularMapping([horizontal_width // 2]),
        hextension=CircularMapping([vertical_width // 2]),
        vlayer=_layers(vertical),
        hlayer=_layers(horizontal),
        pin_vlayer=_layers(vertical, "pin"),
        pin_hlayer=_layers(horizontal, "pin"),
        viamap=CircularMappingArray(elements=np.array([[via]], dtype=object), dtype=object),
        primary_grid="horizontal",
    )


def crossing_template(bottom, top, width, height):
    """Cut array of one strap-over-trunk crossing, as a template of our own."""
    cut = CUTS[METALS.index(bottom)][0]
    return NativeInstanceTemplate(
        libname=PRIMITIVES,
        cellname=f"crossing_{cut.lower()}_{width}x{height}",
        bbox=np.array([[-width // 2, -height // 2], [width // 2, height // 2]]),
    )


def primitive_shapes(cellname):
    """Shapes of one cell of ours named by cut_cell or crossing_template."""
    if cellname.startswith("crossing_"):
        _, cut, size = cellname.split("_")
        width, height = (int(v) for v in size.split("x"))
        layer = next(name for name, _, _, _ in CUTS if name.lower() == cut)
        return _array_shapes(layer, (-width // 2, -height // 2, width // 2, height // 2))
    layer = next((name for name, _, _, _ in CUTS if name.lower() == cellname), None)
    if layer is None:
        raise ValueError(f"no primitive cell {cellname}")
    size = next(s for name, s, _, _ in CUTS if name == layer)
    return [(layer, (0, 0, size, size))]


def _array_shapes(layer, box):
    size, pitch, columns, rows, start_x, start_y = _array(layer, box)
    return [
        (layer, (start_x + i * pitch, start_y + j * pitch, start_x + i * pitch + size, start_y + j * pitch + size))
        for i in range(columns)
        for j in range(rows)
    ]
