"""Wide TopMetal2 spacing tests"""

import klayout.db as db
import pytest

from eskerpump import design, layout
from eskerpump.layout import capbank, spacing, tech

TOP_METAL = tech.LAYERS["TopMetal2"]["drawing"]
LONG = 60000


def draw(path, boxes, cells=("top",), dbu=0.001):
    """Write TopMetal2 boxes in database units into the first of the named cells."""
    drawn = db.Layout()
    drawn.dbu = dbu
    layer = drawn.layer(*TOP_METAL)
    first = drawn.create_cell(cells[0])
    for name in cells[1:]:
        drawn.create_cell(name)
    for box in boxes:
        first.shapes(layer).insert(db.Box(*box))
    drawn.write(str(path))
    return path


def pair(tmp_path, left_width, gap, right_width, run=LONG):
    boxes = [(0, 0, left_width, run), (left_width + gap, 0, left_width + gap + right_width, run)]
    return draw(tmp_path / "pair.gds", boxes)


def comb(tmp_path, slot):
    """Two 10 um fingers on a 20 um bar, with a slot between them that runs 60 um."""
    boxes = [(0, 0, 20000 + slot, 20000), (0, 20000, 10000, 80000), (10000 + slot, 20000, 20000 + slot, 80000)]
    return draw(tmp_path / "comb.gds", boxes)


def errors(path):
    found = spacing.wide_space_errors(path)
    print(path.name, "errors at", found)
    return found


def test_gap_just_under_limit_fails(tmp_path):
    assert errors(pair(tmp_path, 10000, 4995, 10000)) == [(12.4975, 30.0)]


def test_gap_at_limit_passes(tmp_path):
    assert errors(pair(tmp_path, 10000, 5000, 10000)) == []


def test_run_just_over_limit_fails(tmp_path):
    assert len(errors(pair(tmp_path, 10000, 3000, 10000, run=50005))) == 1


def test_run_at_limit_passes(tmp_path):
    assert errors(pair(tmp_path, 10000, 3000, 10000, run=50000)) == []


@pytest.mark.parametrize("widths", [(5005, 5000), (5000, 5005)])
def test_one_line_just_over_width_fails_on_either_side(tmp_path, widths):
    assert len(errors(pair(tmp_path, widths[0], 3000, widths[1]))) == 1


def test_lines_at_width_pass(tmp_path):
    assert errors(pair(tmp_path, 5000, 3000, 5000)) == []


def test_slot_just_under_limit_fails(tmp_path):
    assert errors(comb(tmp_path, 4995)) == [(12.4975, 50.0)]


def test_slot_at_limit_passes(tmp_path):
    assert errors(comb(tmp_path, 5000)) == []


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        spacing.wide_space_errors(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream\n")
    with pytest.raises(RuntimeError):
        spacing.wide_space_errors(garbled)


def test_two_top_cells_fail(tmp_path):
    path = draw(tmp_path / "two.gds", [(0, 0, 10000, LONG)], cells=("one", "two"))
    with pytest.raises(ValueError, match="2 top cells"):
        spacing.wide_space_errors(path)


def test_other_database_unit_fails(tmp_path):
    path = draw(tmp_path / "coarse.gds", [(0, 0, 2000, 12000)], dbu=0.005)
    with pytest.raises(ValueError, match="database unit of 0.005 um"):
        spacing.wide_space_errors(path)


def test_old_slot_gives_the_reported_places(default_target, tmp_path, monkeypatch):
    """The comb as drawn before its slots were widened, against the places a KLayout run of TM2.bR reported."""
    monkeypatch.setattr(capbank, "STRIP_GAP", 2500)
    loaded = design.load(design.DEFAULT, default_target)
    print("drawing the bank and the phase with 2.5 um slots")
    written = layout.build(loaded, default_target, tmp_path / "gds", ["esk_capbank", "esk_phase"])
    bank, phase = (errors(path) for path in written)
    assert len(bank) == 6 and bank[:3] == [(21.05, 51.455), (42.75, 51.455), (64.45, 51.455)]
    assert len(phase) == 6 and phase[:3] == [(31.05, 94.215), (52.75, 94.215), (74.45, 94.215)]
