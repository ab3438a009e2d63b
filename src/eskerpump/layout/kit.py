"""Kit PCells at run time"""

import functools
import os
import sys
import tempfile

import klayout.db as db

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU = 0.001


class KitError(RuntimeError):
    pass


def klayout_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's PCells cannot be loaded")
    folder = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout")
    if not os.path.isdir(folder):
        raise KitError(f"no IHP SG13G2 KLayout folder at {folder}")
    return folder


@functools.cache
def library():
    folder = klayout_folder()
    python = os.path.join(folder, "python")
    for path in (os.path.join(python, "pycell4klayout-api", "source", "python"), python):
        if path not in sys.path:
            sys.path.insert(0, path)
    # The kit writes preprocessed PCell modules under fixed names in the temporary
    # folder, so give each process a folder of its own before the import.
    tempfile.tempdir = tempfile.mkdtemp(prefix="eskerpump-pcell-")
    import sg13g2_pycell_lib  # noqa: F401

    found = db.Library.library_by_name(LIBRARY)
    if found is None:
        raise KitError(f"the kit's PCell library {LIBRARY} did not register")
    return found


def microns(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def parameters(values):
    return {key: microns(value) if isinstance(value, float) else str(value) for key, value in values.items()}


def variant(layout, name, values):
    library()
    cell = layout.create_cell(name, LIBRARY, parameters(values))
    if cell is None:
        raise KitError(f"the kit has no PCell {name}")
    return cell


@functools.cache
def _shapes(name, frozen):
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = TECHNOLOGY
    cell = variant(layout, name, dict(frozen))
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if not region.is_empty():
            boxes = sorted((box.left, box.bottom, box.right, box.top) for box in (p.bbox() for p in region.each()))
            shapes[(info.layer, info.datatype)] = boxes
    bbox = cell.bbox()
    return (bbox.left, bbox.bottom, bbox.right, bbox.top), shapes


def geometry(name, values):
    """Bounding box and merged shapes by (layer, datatype) of one PCell variant, in nm."""
    return _shapes(name, tuple(sorted(values.items())))
