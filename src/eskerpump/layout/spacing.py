"""Wide TopMetal2 spacing"""

import klayout.db as db

from . import tech

SPACE_NM = 5000
WIDTH_NM = 5000
RUN_NM = 50000


def top_metal(path):
    """The merged TopMetal2 of a GDS file's only top cell, and the file's unit in um."""
    loaded = db.Layout()
    loaded.read(str(path))
    tops = list(loaded.top_cells())
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells")
    if abs(loaded.dbu - 0.001) > 1e-12:
        raise ValueError(f"{path} has a database unit of {loaded.dbu} um, not 1 nm")
    layer = loaded.layer(*tech.LAYERS["TopMetal2"]["drawing"])
    return db.Region(tops[0].begin_shapes_rec(layer)).merged(), loaded.dbu


def wide_space_errors(path, space=SPACE_NM, width=WIDTH_NM, run=RUN_NM):
    """Places in um where TopMetal2 lies closer than space to a part wider than width, over a run longer than run.

    A slot inside one shape counts as a space. The kit's deck checks rule TM2.bR only
    between separate shapes."""
    metal, dbu = top_metal(path)
    half = width // 2
    wide_edges = metal.sized(-half).sized(half).edges()
    pairs = metal.space_check(space, False, db.Metrics.Euclidian, None, run + 1, None)
    places = []
    for pair in pairs.each():
        beside_wide = db.Edges([pair.first, pair.second]) & wide_edges
        if not beside_wide.is_empty():
            centre = pair.bbox().to_dtype(dbu).center()
            places.append((round(centre.x, 4), round(centre.y, 4)))
    return sorted(places)
