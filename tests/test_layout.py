"""Layout tests"""

import dataclasses
import re

import klayout.db as db
import numpy as np
import pytest
from laygo2.object.database import Design

from eskerpump import design, devices, layout, netlist
from eskerpump.design import DesignError
from eskerpump.layout import gdrv, gds, phase, spacing, tech
from conftest import CASES

MIM = tech.LAYERS["MIM"]["drawing"]
UNIT_LIMIT_NM = 75000
DENSITY_FF_PER_UM2 = 1.5


@pytest.fixture(scope="module")
def built(tmp_path_factory, default_target):
    folder = tmp_path_factory.mktemp("layout")
    loaded = design.load(design.DEFAULT, default_target)
    print("building netlists and layouts into", folder)
    netlists = {p.stem: p for p in netlist.write(loaded, default_target, folder / "netlist")}
    layouts = {p.stem: p for p in layout.build(loaded, default_target, folder / "gds")}
    return loaded, netlists, layouts


def read(path):
    loaded = db.Layout()
    loaded.read(str(path))
    tops = list(loaded.top_cells())
    assert len(tops) == 1, f"{path} has {len(tops)} top cells"
    return loaded, tops[0]


def ports(path):
    header = next(line for line in path.read_text().splitlines() if line.startswith(".subckt"))
    return header.split()[2:]


def labels(loaded, top):
    """Port labels of the top cell, each with whether a drawn shape of its metal lies under it."""
    found = {}
    metals = {tech.LAYERS[m]["text"]: tech.LAYERS[m]["drawing"] for m in tech.METALS}
    for index in loaded.layer_indexes():
        info = loaded.get_info(index)
        key = (info.layer, info.datatype)
        if key not in metals:
            continue
        drawn = db.Region(top.begin_shapes_rec(loaded.layer(*metals[key])))
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = db.Point(shape.text.x, shape.text.y)
                on_metal = not drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()
                found.setdefault(shape.text.string, []).append(on_metal)
    return found


def mim_units(path):
    loaded, top = read(path)
    region = db.Region(top.begin_shapes_rec(loaded.layer(*MIM))).merged()
    return [polygon.bbox() for polygon in region.each()], region.area() * loaded.dbu**2


@pytest.mark.parametrize("cell", layout.CELLS)
def test_ports_are_labelled_on_metal(built, cell):
    _, netlists, layouts = built
    expected = set(ports(netlists[cell]))
    found = labels(*read(layouts[cell]))
    print(cell, "labels", sorted(found))
    assert set(found) == expected
    for name, places in found.items():
        assert all(places), f"label {name} of {cell} is not on its metal"


@pytest.mark.parametrize("cell", ["esk_capbank", "esk_phase"])
def test_mim_units_within_limit(built, cell):
    loaded, _, layouts = built
    units, _ = mim_units(layouts[cell])
    print(cell, len(units), "MIM units")
    assert len(units) == loaded.flying.units
    for box in units:
        assert box.width() <= UNIT_LIMIT_NM and box.height() <= UNIT_LIMIT_NM, f"{cell} unit {box} exceeds 75 um"


def test_capbank_capacitance_matches_drawn_area(built):
    _, netlists, layouts = built
    line = next(l for l in netlists["esk_capbank"].read_text().splitlines() if "cap_cmim" in l)
    values = dict(re.findall(r"(\w+)=([\d.]+)u?", line))
    netlist_ff = float(values["w"]) * float(values["l"]) * int(values["m"]) * DENSITY_FF_PER_UM2
    _, area_um2 = mim_units(layouts["esk_capbank"])
    drawn_ff = area_um2 * DENSITY_FF_PER_UM2
    print(f"netlist {netlist_ff:.1f} fF, drawn {drawn_ff:.1f} fF")
    assert drawn_ff == pytest.approx(netlist_ff, rel=1e-4)


@pytest.mark.parametrize("cell", layout.CELLS)
def test_wide_top_metal_keeps_its_space(built, cell):
    _, _, layouts = built
    metal, _ = spacing.top_metal(layouts[cell])
    found = spacing.wide_space_errors(layouts[cell])
    print(f"{cell}: {metal.area() * 1e-6:.1f} um2 of TopMetal2, TM2.bR places {found}")
    if cell in ("esk_capbank", "esk_phase"):
        assert not metal.is_empty()
    assert found == []


SEGMENTED = CASES / "designs" / "segmented.toml"


def without_wide(loaded):
    switches = {name: dataclasses.replace(s, wide_width_um=0.0, wide_fingers=0) for name, s in loaded.switches.items()}
    return dataclasses.replace(loaded, switches=switches)


def widened(loaded, wide_um):
    """The design point with every wide segment set to wide_um, in whole fingers."""
    switches = {}
    for name, s in loaded.switches.items():
        fingers = round(wide_um / s.finger_width_um)
        switches[name] = dataclasses.replace(s, wide_width_um=fingers * s.finger_width_um, wide_fingers=fingers)
    return dataclasses.replace(loaded, switches=switches)


def phase_extent(path):
    """Outline width of esk_phase, and the right edge and count of its switch cells' outlines, in um."""
    loaded, top = read(path)
    boundary = loaded.layer(*tech.LAYERS["prBoundary"]["drawing"])
    row = [inst.cell.bbox_per_layer(boundary).transformed(inst.trans)
           for inst in top.each_inst() if re.fullmatch(r"esk_phase_s\dw?", inst.cell.name)]
    outline = top.bbox_per_layer(boundary)
    return outline.width() * loaded.dbu, max(box.right for box in row) * loaded.dbu, len(row)


def build_phase(loaded, folder):
    """Write esk_phase alone, as layout.build writes it."""
    shown = ", ".join(f"{name} {s.width_um:g} + {s.wide_width_um:g} um" for name, s in loaded.switches.items())
    print(f"building esk_phase of {shown} into {folder}")
    writer = gds.Writer()
    for item in phase.cells("esk_phase", loaded):
        writer.add(item)
    folder.mkdir(parents=True)
    writer.write("esk_phase", folder / "esk_phase.gds")
    return folder / "esk_phase.gds"


@pytest.fixture(scope="module")
def segmented(tmp_path_factory, default_target):
    folder = tmp_path_factory.mktemp("segmented")
    loaded = design.load(SEGMENTED, default_target)
    print("building the segmented design point into", folder)
    netlists = {p.stem: p for p in netlist.write(loaded, default_target, folder / "netlist", netlist.STAGE_CELLS)}
    layouts = {p.stem: p for p in layout.build(loaded, default_target, folder / "gds", layout.STAGE_CELLS)}
    return loaded, netlists, layouts


@pytest.fixture(scope="module")
def unsegmented(segmented, tmp_path_factory):
    return phase_extent(build_phase(without_wide(segmented[0]), tmp_path_factory.mktemp("unsegmented") / "gds"))


def test_segmented_phase_labels_its_wide_gates(segmented):
    _, netlists, layouts = segmented
    expected = ports(netlists["esk_phase"])
    found = labels(*read(layouts["esk_phase"]))
    print("esk_phase of segmented.toml labels", sorted(found))
    assert {"G1W", "G2W", "G3W", "G4W"} <= set(found)
    assert set(found) == set(expected)
    for name, places in found.items():
        assert all(places), f"label {name} is not on its metal"


def test_segmented_row_is_longer(segmented, unsegmented):
    _, _, layouts = segmented
    outline, row_end, cells = phase_extent(layouts["esk_phase"])
    plain_outline, plain_end, plain_cells = unsegmented
    print(f"segmented row of {cells} cells ends at {row_end:.2f} um, {plain_cells} cells without wide segments "
          f"at {plain_end:.2f} um; outline {outline:.2f} and {plain_outline:.2f} um")
    assert (cells, plain_cells) == (8, 4)
    assert row_end > plain_end
    assert outline >= plain_outline and outline >= row_end


def test_outline_grows_with_a_row_past_the_bank(segmented, unsegmented, tmp_path):
    plain_outline, _, _ = unsegmented
    outline, row_end, _ = phase_extent(build_phase(widened(segmented[0], 600), tmp_path / "gds"))
    print(f"600 um wide segments: row ends at {row_end:.2f} um, outline {outline:.2f} um against {plain_outline:.2f} um")
    assert row_end > plain_outline
    assert outline == pytest.approx(row_end, abs=1e-6)


def test_phase_refuses_a_wide_segment_of_one_finger(segmented):
    loaded, _, _ = segmented
    narrow = dataclasses.replace(loaded.switches["s2"], wide_width_um=20.0, wide_fingers=1)
    print("esk_phase with a wide segment of one 20 um finger on S2")
    with pytest.raises(ValueError, match="the buses of s2w are .* narrower than a 2000 nm strap"):
        phase.generate("esk_phase", dataclasses.replace(loaded, switches={**loaded.switches, "s2": narrow}))


def test_layout_refuses_mim_just_over_limit(default_target, tmp_path):
    loaded = design.load(CASES / "designs" / "mim_under.toml", default_target)
    tighter = dataclasses.replace(default_target, mim_area_max_um2=loaded.mim_area_um2 - 0.5)
    print(f"drawn MIM {loaded.mim_area_um2:.1f} um2 against a limit of {tighter.mim_area_max_um2:.1f} um2")
    with pytest.raises(DesignError, match="MIM area"):
        layout.build(loaded, tighter, tmp_path / "gds")
    assert not (tmp_path / "gds").exists()


def test_layout_accepts_mim_just_under_limit(default_target, tmp_path):
    loaded = design.load(CASES / "designs" / "mim_under.toml", default_target)
    print(f"drawn MIM {loaded.mim_area_um2:.1f} um2 against {default_target.mim_area_max_um2:.1f} um2")
    written = layout.build(loaded, default_target, tmp_path / "gds", layout.STAGE_CELLS)
    assert [p.name for p in written] == [f"{cell}.gds" for cell in layout.STAGE_CELLS]


NWELL = tech.LAYERS["NWell"]["drawing"]
WELL_SPACE_NM = 1800
OUTPUT_NM = 2000
BOOTSTRAP_LENGTH_NM = 2500


def test_gdrv_wells_stay_apart(built):
    _, _, layouts = built
    loaded, top = read(layouts["esk_gdrv"])
    wells = db.Region(top.begin_shapes_rec(loaded.layer(*NWELL))).merged()
    close = wells.space_check(WELL_SPACE_NM)
    print(f"esk_gdrv: {wells.count()} NWell regions, {close.count()} pairs closer than {WELL_SPACE_NM} nm")
    assert wells.count() >= 4
    assert close.is_empty()


def test_gdrv_gate_pins_are_wide(built):
    _, _, layouts = built
    loaded, top = read(layouts["esk_gdrv"])
    pins = db.Region(top.shapes(loaded.layer(*tech.LAYERS["Metal3"]["pin"])))
    for shape in top.shapes(loaded.layer(*tech.LAYERS["Metal3"]["text"])).each():
        name = shape.text.string
        if not re.fullmatch(r"G\dW?", name):
            continue
        point = db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))
        box = pins.interacting(point).bbox()
        print(f"esk_gdrv pin {name}: {box.width()} x {box.height()} nm")
        assert min(box.width(), box.height()) >= OUTPUT_NM


def test_gdrv_holds_every_bootstrap_finger(built):
    loaded_point, _, layouts = built
    loaded, top = read(layouts["esk_gdrv"])
    poly = db.Region(top.begin_shapes_rec(loaded.layer(*tech.LAYERS["GatPoly"]["drawing"])))
    activ = db.Region(top.begin_shapes_rec(loaded.layer(*tech.LAYERS["Activ"]["drawing"])))
    gates = [p.bbox() for p in (poly & activ).each()]
    long = [g for g in gates if g.width() == BOOTSTRAP_LENGTH_NM]
    units = sum(loaded_point.bootstrap_units.values())
    print(f"esk_gdrv: {len(long)} gates of {BOOTSTRAP_LENGTH_NM} nm for {units} bootstrap units")
    assert len(long) == units * devices.BOOTSTRAP_UNIT[1]


def widened_drivers(loaded):
    """The design point with four-stage chains of many fingers, odd and even, in every domain."""
    stages = {True: [design.Inverter(0.3, 1, 0.3, 1, 0.45), design.Inverter(2.05, 1, 4.15, 1, 0.45),
                     design.Inverter(9.0, 3, 18.0, 5, 0.45), design.Inverter(30.0, 3, 50.0, 5, 0.45)],
              False: [design.Inverter(0.15, 1, 0.15, 1, 0.13), design.Inverter(1.5, 1, 3.0, 1, 0.13),
                      design.Inverter(5.0, 1, 10.0, 2, 0.13), design.Inverter(15.0, 3, 35.0, 7, 0.13)]}
    drivers = {key: dataclasses.replace(chain, stages=stages[chain.hv]) for key, chain in loaded.drivers.items()}
    return dataclasses.replace(loaded, drivers=drivers)


def test_gdrv_draws_every_finger(built, tmp_path):
    loaded_point, _, _ = built
    wide = widened_drivers(loaded_point)
    writer = gds.Writer()
    for item in gdrv.cells("esk_gdrv", wide, devices.BOOTSTRAP_UNIT):
        writer.add(item)
    writer.write("esk_gdrv", tmp_path / "esk_gdrv.gds")
    loaded, top = read(tmp_path / "esk_gdrv.gds")
    poly = db.Region(top.begin_shapes_rec(loaded.layer(*tech.LAYERS["GatPoly"]["drawing"])))
    activ = db.Region(top.begin_shapes_rec(loaded.layer(*tech.LAYERS["Activ"]["drawing"])))
    gates = (poly & activ).count()
    expected = sum(s.nmos_fingers + s.pmos_fingers for c in wide.drivers.values() for s in c.stages)
    expected += sum(r.switch.fingers + r.inverter.nmos_fingers + r.inverter.pmos_fingers
                    for r in wide.refills.values())
    expected += sum(wide.bootstrap_units.values()) * devices.BOOTSTRAP_UNIT[1]
    print(f"esk_gdrv with four-stage chains: {gates} gates drawn, {expected} fingers in the design point")
    assert gates == expected


def test_gdrv_refuses_a_design_point_without_drivers(segmented, default_target, tmp_path):
    loaded, _, _ = segmented
    print("esk_gdrv of segmented.toml, which has no driver tables")
    with pytest.raises(DesignError, match="needs the tables"):
        layout.build(loaded, default_target, tmp_path / "gds", ["esk_gdrv"])
    assert not (tmp_path / "gds").exists()


def test_writer_refuses_unknown_layer(tmp_path):
    cell = Design(name="bad", libname=tech.LIBRARY)
    tech.rect(cell, "Metal9", (0, 0, 100, 100))
    writer = gds.Writer()
    with pytest.raises(ValueError, match="Metal9"):
        writer.add(cell)


def test_cut_array_refuses_small_box():
    cell = Design(name="small", libname=tech.LIBRARY)
    with pytest.raises(ValueError, match="too small"):
        tech.cut_array(cell, "Via1", (0, 0, 200, 200))


def test_cut_array_keeps_enclosure():
    cell = Design(name="array", libname=tech.LIBRARY)
    instance = tech.cut_array(cell, "Via2", (0, 0, 2000, 3000))
    columns, rows = (int(v) for v in instance.shape)
    x, y = (int(v) for v in instance.xy)
    pitch = int(instance.pitch[0])
    assert (columns, rows) == (4, 6)
    assert x >= 60 and y >= 60
    assert x + (columns - 1) * pitch + 190 <= 2000 - 60
    assert y + (rows - 1) * pitch + 190 <= 3000 - 60
    assert np.all(instance.pitch == 480)
