"""Device table tests"""

import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import replace

import numpy as np
import pytest

from eskerpump import design, devices, target
from eskerpump.devices import DeviceError
from conftest import CASES

OP = "@n.xm1.nsg13_hv_nmos"
CASE_SWEEP = devices.Sweep("junction-case", "sg13_hv_nmos", "tt", "", ("v(b)", f"{OP}[cjd]", f"{OP}[cjs]"), (3,))
SWITCH = "sg13_hv_nmos w=120u l=0.45u ng=6 m=1"
WIDTH_UM = 120.0
FINGERS = 6
LENGTH_UM = 0.45
GATE_CURRENT_A = 10e-6
MIM_SIDE_UM = 65.83
BOOTSTRAP = "sg13_hv_pmos w=40u l=2.5u ng=4"
PLATE_CURRENT_A = 1e-6
# The first hand-set design point, whose figures these tests hold
HAND = CASES / "designs" / "hand.toml"


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    point = design.load(HAND, target.load())
    build = tmp_path_factory.mktemp("devices")
    loaded, ran, count = devices.load(point, ["tt"], build=build, workers=2, others=False, bootstrap=True)
    print(f"devices: {ran} of {count} sweeps run at tt into {build}")
    return loaded["tt"]


def models():
    return devices.kit_root() / "models"


def run_deck(folder, title, lines, control):
    """Run one deck in its own folder and return what ngspice printed, failing on any error."""
    folder.mkdir()
    deck = [f"* {title}", *lines, ".control", "set num_threads=1", "set numdgt=9", *control, ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text(devices.spiceinit())
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(output)
    errors = [line for line in output.splitlines() if "error" in line.lower() or "failed" in line.lower()]
    assert run.returncode == 0 and not errors, f"{folder}: ngspice failed ({errors or run.returncode})"
    return output


def printed(output, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
    assert match, f"ngspice printed no {name}"
    value = float(match.group(1))
    assert math.isfinite(value), f"{name} reads {value}"
    return value


class MissError(AssertionError):
    pass


def within(measured, table, tolerance):
    error = measured / table - 1
    if not abs(error) < tolerance:
        raise MissError(f"measured {measured:.4g} lies {error:+.1%} from the table's {table:.4g}")


# Refusals

@pytest.mark.parametrize(
    "name, message",
    [
        ("absent.txt", "no ngspice output"),
        ("empty.txt", "empty ngspice output"),
        ("garbled_header.txt", r"header .*expected the columns"),
        ("garbled_number.txt", "line 3: not a number"),
        ("short_row.txt", "line 3: 3 values under 4 columns"),
        ("too_few_rows.txt", "2 rows, the sweep has 3 points"),
        ("nan_value.txt", "line 4: a value that is not finite"),
    ],
)
def test_read_table_refuses_bad_output(name, message):
    print(f"read_table: {name}")
    with pytest.raises(DeviceError, match=message):
        devices.read_table(CASES / "devices" / name, CASE_SWEEP)


def test_read_table_reads_good_output():
    print("read_table: good.txt")
    table = devices.read_table(CASES / "devices" / "good.txt", CASE_SWEEP)
    assert list(table["v(b)"]) == [0.0, -0.05, -0.1]
    assert list(table[f"{OP}[cjs]"]) == [2.79e-14, 2.74e-14, 2.69e-14]


@pytest.mark.parametrize(
    "call, message",
    [
        (lambda: devices.corner("nocorner"), "unknown corner 'nocorner'"),
        (lambda: devices.device("sg13_xx_nmos"), "unknown device 'sg13_xx_nmos'"),
        (lambda: devices.kit_root("nokit"), "kit nokit is not available"),
        (lambda: devices.channel_sweep("sg13_hv_nmos", "nocorner"), "unknown corner 'nocorner'"),
        (lambda: devices.mim_sweep("tt", kit="nokit"), "kit nokit is not available"),
        (lambda: devices.bootstrap_sweep("nocorner"), "unknown corner 'nocorner'"),
        (lambda: devices.bootstrap_sweep("tt", kit="nokit"), "kit nokit is not available"),
    ],
    ids=["corner", "device", "kit", "sweep-corner", "sweep-kit", "bootstrap-corner", "bootstrap-kit"],
)
def test_unknown_names(call, message):
    print(f"devices: refuses {message}")
    with pytest.raises(DeviceError, match=message):
        call()


@pytest.mark.parametrize("vgs, vsb", [(3.4, 0.0), (-0.1, 0.0), (2.4, 3.1), (2.4, -0.1)])
def test_on_resistance_outside_table(tables, vgs, vsb):
    print(f"tables: on-resistance at VGS {vgs} V, VSB {vsb} V")
    with pytest.raises(DeviceError, match="lies outside the table"):
        tables.switches[(WIDTH_UM, FINGERS, LENGTH_UM)].on_resistance_ohm_um(vgs, vsb)


@pytest.mark.parametrize(
    "call, message",
    [
        (lambda unit: unit.capacitance_f_per_um2(3.31),
         ", plate capacitance: 3.31 V lies outside the table's 0 to 3.3 V"),
        (lambda unit: unit.capacitance_f_per_um2(-0.01), ", plate capacitance: -0.01 V lies outside"),
        (lambda unit: unit.plate_charge_c_per_f(2.4, 0.0, 3.61),
         ", well junction: 6.01 V lies outside the table's 0 to 6 V"),
        (lambda unit: unit.plate_charge_c_per_f(2.4, -2.41, 0.0), ", well junction: -0.01 V lies outside"),
        (lambda unit: unit.plate_fraction(3.31), ", plate capacitance: 3.31 V lies outside"),
        (lambda unit: unit.plate_fraction(2.4, 0.0), ": a plate fraction needs a swing other than 0 V"),
    ],
    ids=["plate-high", "plate-low", "well-high", "well-low", "fraction-plate", "fraction-swing"],
)
def test_bootstrap_outside_table(tables, call, message):
    print(f"bootstrap: refuses{message}")
    with pytest.raises(DeviceError, match=f"sg13_hv_pmos bootstrap at tt{message}"):
        call(tables.bootstrap)


def test_bootstrap_table_refused(tmp_path):
    sweep = devices.bootstrap_sweep("tt")
    table, _ = devices.simulate(sweep, tmp_path)
    width, fingers, length = devices.BOOTSTRAP_UNIT
    outline = devices.well_outline(width, fingers, length)
    print(f"bootstrap: table of {len(table)} columns from {sweep.kind}")
    devices.bootstrap_tables(table, "tt", width, fingers, length, outline)

    # Drop one column
    short = {name: values for name, values in table.items() if name != "well7"}
    print("bootstrap: table without well7")
    with pytest.raises(DeviceError, match="sg13_hv_pmos bootstrap at tt: no column well7"):
        devices.bootstrap_tables(short, "tt", width, fingers, length, outline)

    # Flip the sign of one point
    flipped = {**table, "plate3": -table["plate3"]}
    print("bootstrap: table with plate3 negative")
    with pytest.raises(DeviceError, match=r"plate capacitance -\S+ F at 0.15 V, expected positive"):
        devices.bootstrap_tables(flipped, "tt", width, fingers, length, outline)

    # Garble the cached table
    cached = devices.cached(sweep, tmp_path)
    cached.write_text(cached.read_text().replace("e-", "e-x", 1))
    print(f"bootstrap: garbled {cached.name}")
    with pytest.raises(DeviceError, match="not a number"):
        devices.simulate(sweep, tmp_path)

    # Lose the run's output
    output = tmp_path / "runs" / f"tt-sg13_hv_pmos-{sweep.kind}" / "table.txt"
    output.unlink()
    print(f"bootstrap: no {output}")
    with pytest.raises(DeviceError, match="no ngspice output"):
        devices.read_table(output, sweep)


def test_bootstrap_well_needs_one_box(monkeypatch):
    from eskerpump.layout import kit

    drawn = kit.geometry("pmosHV", {"w": 40.0, "l": 2.5, "ng": 4})
    well = drawn[1][devices.NWELL]
    cases = {"no NWell": {}, "two NWell boxes": {devices.NWELL: well * 2}}
    for name, shapes in cases.items():
        monkeypatch.setattr(kit, "geometry", lambda cell, values, shapes=shapes: (drawn[0], shapes))
        print(f"bootstrap: PCell with {name}")
        with pytest.raises(DeviceError, match=f"drew {len(shapes.get(devices.NWELL, []))} NWell boxes, expected one"):
            devices.well_outline(40.0, 4, 2.5)


def test_bootstrap_charge_follows_the_swing(tables):
    unit = tables.bootstrap
    rising = unit.plate_charge_c_per_f(2.4, 0.0, 1.0)
    falling = unit.plate_charge_c_per_f(2.4, 1.0, 0.0)
    wider = unit.plate_charge_c_per_f(2.4, 0.0, 2.0)
    print(f"bootstrap at V_B 2.4 V: {rising:.4g}, {falling:.4g} and {wider:.4g} C per F for 0 to 1 V, "
          f"1 to 0 V and 0 to 2 V")
    assert rising > 0
    assert falling == pytest.approx(-rising, rel=1e-12)
    assert rising < wider < 2 * rising
    assert unit.plate_fraction(2.4, 2.0) == pytest.approx(wider / 2, rel=1e-12)


def test_bootstrap_in_the_plan():
    point = design.load(design.DEFAULT, target.load())
    with_unit = devices.sweeps_for(point, ["tt"], others=False, bootstrap=True)
    without = devices.sweeps_for(point, ["tt"], others=False, bootstrap=False)
    print(f"devices: {len(with_unit)} parts with the bootstrap, {len(without)} without")
    assert ("tt", "bootstrap") in with_unit and ("tt", "bootstrap") not in without
    assert " w=40u l=2.5u ng=4" in with_unit[("tt", "bootstrap")][0].deck


def test_failed_run_is_refused(tmp_path):
    sweep = devices.channel_sweep("sg13_hv_nmos", "tt", 20.0)
    failing = replace(sweep, deck=sweep.deck.replace(" sg13_hv_nmos w=", " sg13_xx_nmos w="))
    assert failing.deck != sweep.deck
    print("simulate: deck that names sg13_xx_nmos")
    with pytest.raises(DeviceError, match="ngspice failed .*unknown subckt"):
        devices.simulate(failing, tmp_path)
    assert not list(tmp_path.glob("tt/*.txt"))


def test_cache(tmp_path):
    sweep = devices.mim_sweep("tt")
    first, ran_first = devices.simulate(sweep, tmp_path)
    second, ran_second = devices.simulate(sweep, tmp_path)
    print(f"simulate: ran {ran_first} then {ran_second}")
    assert (ran_first, ran_second) == (True, False)
    assert (tmp_path / "runs" / "tt-cap_cmim-mim" / "deck.sp").read_text() == sweep.deck
    for name in sweep.columns:
        assert np.array_equal(first[name], second[name])
    # Garble the cached table
    cached = devices.cached(sweep, tmp_path)
    cached.write_text(cached.read_text().replace("e-12", "e-1x", 1))
    print(f"simulate: garbled {cached.name}")
    with pytest.raises(DeviceError, match="not a number"):
        devices.simulate(sweep, tmp_path)


# Second simulations

@pytest.mark.parametrize("vgs, vsb", [(2.4, 1.0), (1.2, 0.0)])
def test_on_resistance_against_drain_sweep(tables, tmp_path, vgs, vsb):
    # Lift the source above the grounded bulk, as the switches sit in the converter
    lines = [
        f".lib {models()}/cornerMOShv.lib mos_tt",
        ".temp 27",
        f"VD d 0 {vsb}",
        f"VG g 0 {vsb + vgs}",
        f"VS s 0 {vsb}",
        f"XM1 d g s 0 {SWITCH}",
    ]
    control = [
        f"dc vd {vsb} {vsb + 0.02} 0.001",
        "let resistance = (vecmax(v(d)) - vecmin(v(d))) / (vecmax(i(vd)) - vecmin(i(vd)))",
        "print resistance",
    ]
    output = run_deck(tmp_path / "deck", f"on-resistance at VGS {vgs} V, VSB {vsb} V", lines, control)
    measured = printed(output, "resistance")
    table = tables.switches[(WIDTH_UM, FINGERS, LENGTH_UM)].on_resistance_ohm_um(vgs, vsb) / WIDTH_UM
    print(f"on-resistance at VGS {vgs} V, VSB {vsb} V: measured {measured:.4g} ohm, table {table:.4g} ohm")
    within(measured, table, 0.03)


@pytest.mark.parametrize(
    "vgs, swing",
    [pytest.param(1.2, True, id="1.2V-drain-swing"), pytest.param(2.4, False, id="2.4V-drain-tied")],
)
def test_gate_charge_against_current_source(tables, tmp_path, vgs, swing):
    # At VGS 1.2 V the switch has about 40 ohm against the 20 kohm, so the drain rests near 2 mV.
    # The Miller charge left in those 2 mV is about 150 fF times 2 mV, near 0.1 % of the charge measured.
    drain = ["VTOP top 0 1.0", "RD top d 20k"] if swing else ["VTOP d 0 0"]
    lines = [
        f".lib {models()}/cornerMOShv.lib mos_tt",
        ".temp 27",
        *drain,
        f"XM1 d g 0 0 {SWITCH}",
        f"IG 0 g DC {GATE_CURRENT_A:g}",
        ".ic v(g)=0",
    ]
    control = [
        "tran 20p 100n 0 20p",
        f"meas tran reached when v(g)={vgs} cross=1",
        f"meas tran drain find v(d) when v(g)={vgs} cross=1",
        f"let charge = reached * {GATE_CURRENT_A:g}",
        "print charge drain",
    ]
    title = f"gate charge to VGS {vgs} V, drain {'through 20 kohm from 1 V' if swing else 'at 0 V'}"
    output = run_deck(tmp_path / "deck", title, lines, control)
    measured = printed(output, "charge")
    residual = printed(output, "drain")
    switch = tables.switches[(WIDTH_UM, FINGERS, LENGTH_UM)]
    table = switch.gate_charge_c_per_um(vgs, 0.0, 1.0 if swing else 0.0, 0.0) * WIDTH_UM
    print(f"{title}: measured {measured * 1e15:.4g} fC, table {table * 1e15:.4g} fC, "
          f"drain at the end {residual * 1e3:.3g} mV")
    assert abs(residual) < 0.01
    within(measured, table, 0.05)


def test_mim_against_current_source(tables, tmp_path):
    lines = [
        f".lib {models()}/cornerCAP.lib cap_typ",
        ".temp 27",
        f"IT 0 top DC {GATE_CURRENT_A:g}",
        f"XC1 top 0 cap_cmim w={MIM_SIDE_UM}u l={MIM_SIDE_UM}u",
        ".ic v(top)=0",
    ]
    control = [
        "tran 1n 1.2u 0 1n",
        "meas tran low when v(top)=0.5 cross=1",
        "meas tran high when v(top)=1.5 cross=1",
        f"let capacitance = {GATE_CURRENT_A:g} * (high - low) / 1.0",
        "print capacitance",
    ]
    output = run_deck(tmp_path / "deck", f"cap_cmim unit of {MIM_SIDE_UM} um", lines, control)
    measured = printed(output, "capacitance")
    table = tables.mim.capacitance_f(MIM_SIDE_UM, 1)
    print(f"cap_cmim {MIM_SIDE_UM} um: measured {measured * 1e12:.4g} pF, table {table * 1e12:.4g} pF")
    within(measured, table, 0.02)


@pytest.mark.parametrize("v_b", [2.4, 1.2])
def test_bootstrap_capacitance_against_current_source(tables, tmp_path, v_b):
    # Hold the well at V_B and charge the gate through 0.1 V about 0 V, so that the plates
    # stay within 50 mV of V_B
    lines = [
        f".lib {models()}/cornerMOShv.lib mos_tt",
        ".temp 27",
        f"VW w 0 {v_b}",
        f"XM1 w g w w {BOOTSTRAP}",
        f"IG 0 g DC {PLATE_CURRENT_A:g}",
        ".ic v(g)=-0.1",
    ]
    control = [
        "tran 0.1n 120n 0 0.1n",
        "meas tran low when v(g)=-0.05 cross=1",
        "meas tran high when v(g)=0.05 cross=1",
        f"let capacitance = {PLATE_CURRENT_A:g} * (high - low) / 0.1",
        "print capacitance",
    ]
    title = f"bootstrap unit at V_B {v_b} V, gate charged by {PLATE_CURRENT_A:g} A"
    output = run_deck(tmp_path / "deck", title, lines, control)
    measured = printed(output, "capacitance")
    table = tables.bootstrap.capacitance_f(v_b)
    print(f"{title}: measured {measured * 1e15:.4g} fF, table {table * 1e15:.4g} fF")
    within(measured, table, 0.02)


@pytest.mark.parametrize("v_b", [2.4, 1.2])
def test_bootstrap_well_charge_against_ramp(tables, tmp_path, v_b):
    # The well floats, as a bootstrap's does while its lower plate swings, so the well rises
    # by 1 / (1 + f) V and the plates lose f / (1 + f) V, where f is the plate fraction
    unit = tables.bootstrap
    well_width, well_height = unit.well_um
    lines = [
        f".lib {models()}/cornerMOShv.lib mos_tt",
        f".lib {models()}/cornerDIO.lib dio_tt",
        ".temp 27",
        "VG g 0 PWL(0 0 10n 0 110n 1 130n 1)",
        f"XM1 w g w w {BOOTSTRAP}",
        f"XD w substrate ddnwpsub l={well_width:g}u w={well_height:g}u",
        "VSUB substrate 0 0",
        f".ic v(w)={v_b}",
    ]
    control = [
        "tran 0.1n 130n 0 0.1n",
        "meas tran charge integ i(vsub) from=0 to=130n",
        "meas tran before find v(w) at=5n",
        "meas tran after find v(w) at=130n",
        "let droop = 1 - (after - before)",
        "let fraction = droop / (after - before)",
        "print charge droop fraction",
    ]
    title = f"bootstrap unit at V_B {v_b} V, lower plate ramped from 0 to 1 V"
    output = run_deck(tmp_path / "deck", title, lines, control)
    charge = printed(output, "charge")
    fraction = printed(output, "fraction")
    expected_fraction = unit.plate_fraction(v_b)
    expected_charge = expected_fraction * unit.capacitance_f(v_b) * 1.0 / (1 + expected_fraction)
    print(f"{title}: substrate charge {charge * 1e15:.4g} fC against {expected_charge * 1e15:.4g} fC, "
          f"plate fraction {fraction:.4%} against {expected_fraction:.4%}")
    within(charge, expected_charge, 0.05)
    within(fraction, expected_fraction, 0.05)


# Hand calculation

def test_bootstrap_well_against_kit_rules(tables):
    # Follow the PCell pmosHV_code.py: contact strips of Cnt_c + Cnt_a + Cnt_c, Cnt_f from each
    # strip to the gate, and NWell NW_c1 beyond the active area
    path = (devices.kit_root().parent / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json")
    rules = json.loads(path.read_text())["techParams"]
    unit = tables.bootstrap
    strip = rules["Cnt_a"] + 2 * rules["Cnt_c"]
    across = strip + unit.fingers * (unit.length_um + 2 * rules["Cnt_f"] + rules["Cnt_a"]) + 2 * rules["NW_c1"]
    along = unit.width_um / unit.fingers + 2 * rules["NW_c1"]
    ratio = across * along / (unit.width_um * unit.length_um)
    print(f"bootstrap NWell {unit.well_um[0]:g} x {unit.well_um[1]:g} um from the PCell, "
          f"{across:.4g} x {along:.4g} um by hand, {unit.well_area_per_gate_area:.4f} of the gate area")
    assert unit.well_um == pytest.approx((across, along), abs=0.005)
    assert unit.well_area_per_gate_area == pytest.approx(ratio, rel=1e-3)


def test_mim_area_part_against_kit(tables):
    text = (models() / "cornerCAP.lib").read_text()
    section = re.search(r"^\.LIB cap_typ\s*$(.*?)^\.ENDL cap_typ", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert section, "cornerCAP.lib has no .LIB cap_typ section"
    match = re.search(r"^\.param cap_carea\s*=\s*(\S+)\s*$", section.group(1), re.MULTILINE)
    assert match, "cap_typ sets no cap_carea"
    # The kit scales w and l to um, so cap_carea is in F per um2
    kit = float(match.group(1))
    print(f"cap_cmim area part at tt: table {tables.mim.area_f_per_um2:.4g} F/um2, kit {kit:.4g} F/um2")
    within(tables.mim.area_f_per_um2, kit, 0.01)


def test_switch_length_reaches_the_decks(write_edited):
    edited = write_edited(HAND, "switch.s2", "length", '"0.5 um"')
    point = design.load(edited, target.load())
    plan = devices.sweeps_for(point, ["tt"], others=False)
    decks = [sweep.deck for part in plan.values() for sweep in part]
    print(f"devices: {len(decks)} sweeps at tt with S2 0.5 um long")
    assert devices.switch_geometries(point) == [(120.0, 6, 0.45), (120.0, 6, 0.5)]
    assert sum(" w=120u l=0.5u ng=6" in deck for deck in decks) == 3
    assert sum(" w=120u l=0.45u ng=6" in deck for deck in decks) == 3
