"""Design point tests"""

import dataclasses
import tomllib

import pytest

from eskerpump import design
from eskerpump.design import DesignError, capbank
from conftest import CASES, REPOSITORY, edited

SWITCH_KEYS = [(f"switch.{name}", key, "um") for name in design.SWITCHES for key in design.SWITCH_FIELDS]
KEYS = (
    SWITCH_KEYS
    + [("capacitor", key, unit) for key, unit in design.CAPACITOR_FIELDS.items()]
    + [("timing", key, unit) for key, unit in design.TIMING_FIELDS.items()]
    + [("bootstrap", key, unit) for key, unit in design.BOOTSTRAP_FIELDS.items()]
    + [("control", "t_off_max", "ns")]
)
OTHER_UNIT = {"um": "120 ns", "pF": "13 um", "ns": "3 pF"}
# The first hand-set design point, whose figures these tests hold
HAND = CASES / "designs" / "hand.toml"


def plain(text, unit):
    """Read a quantity string written in its base unit, independently of the parser under test."""
    number, read = text.split()
    assert read == unit
    return float(number)


def test_default_matches_file(default_target):
    print("design: default design point against its file")
    raw = tomllib.loads(design.DEFAULT.read_text())
    loaded = design.load(design.DEFAULT, default_target)
    assert design.DEFAULT == REPOSITORY / "designs" / "esk_conv.toml"
    for name in design.SWITCHES:
        switch = loaded.switches[name]
        values = raw["switch"][name]
        assert switch.width_um == plain(values["width"], "um")
        assert switch.wide_width_um == (plain(values["wide"], "um") if "wide" in values else 0.0)
        assert switch.length_um == plain(values["length"], "um") == 0.45
        assert switch.finger_width_um == plain(values["finger_width"], "um") == 20
        assert switch.fingers * 20 == switch.width_um
    assert loaded.flying.capacitance_pf_requested == plain(raw["capacitor"]["flying"], "pF")
    assert loaded.output.capacitance_pf_requested == plain(raw["capacitor"]["output"], "pF")
    assert loaded.t_on_ns == plain(raw["timing"]["t_on"], "ns")
    assert loaded.t_dead_ns == plain(raw["timing"]["t_dead"], "ns")


def test_default_capacitor_banks(default_target):
    loaded = design.load(HAND, default_target)
    print(f"design: flying {loaded.flying}, output {loaded.output}, MIM {loaded.mim_area_um2:.1f} um2")
    assert (loaded.flying.units, loaded.flying.side_um) == (2, 65.83)
    assert (loaded.output.units, loaded.output.side_um) == (24, 74.54)
    assert loaded.mim_area_um2 == pytest.approx(2 * 2 * 65.83**2 + 24 * 74.54**2)
    assert loaded.mim_area_um2 == pytest.approx(150683.43, abs=0.01)
    for bank in (loaded.flying, loaded.output):
        assert bank.side_um <= 75
        assert bank.capacitance_pf == pytest.approx(bank.area_um2 * 1.5e-3)
        assert abs(bank.capacitance_pf / bank.capacitance_pf_requested - 1) < 0.005


@pytest.mark.parametrize("capacitance_pf", [0.5, 1, 8.4375, 13, 16.875, 26, 100, 200, 230, 262])
@pytest.mark.parametrize("side_max_um", [75, 50, 30.5])
def test_capbank_derivation(capacitance_pf, side_max_um):
    bank = capbank("flying", capacitance_pf, side_max_um)
    print(f"capbank: {capacitance_pf} pF at most {side_max_um} um: {bank.units} x {bank.side_um} um")
    area_needed = capacitance_pf / 1.5e-3
    assert bank.side_um <= side_max_um
    assert bank.side_um == round(bank.side_um, 2)
    # check that one unit fewer would not fit
    assert (bank.units - 1) * side_max_um**2 < area_needed
    assert abs(bank.capacitance_pf / capacitance_pf - 1) < 0.005


def test_capbank_exact_fit_takes_no_extra_unit():
    print("capbank: 16.875 pF fills two 75 um units exactly")
    bank = capbank("output", 16.875, 75)
    assert (bank.units, bank.side_um) == (2, 75)


def test_capbank_rounding_over_side_max_is_refused():
    print("capbank: rounding past a side maximum off the 0.01 um grid")
    with pytest.raises(DesignError, match=r"capacitor\.flying: unit side 75\.00 um after rounding exceeds"):
        capbank("flying", 74.9955**2 * 1.5e-3, 74.996)


def test_missing_file(default_target, tmp_path):
    print("design: missing file")
    with pytest.raises(DesignError, match="absent.toml: file not found"):
        design.load(tmp_path / "absent.toml", default_target)


def test_garbled_case(default_target):
    print("design: garbled TOML")
    with pytest.raises(DesignError, match=r"design point tests/cases/designs/garbled\.toml: not valid TOML"):
        design.load(CASES / "designs" / "garbled.toml", default_target)


def test_missing_key_case(default_target):
    print("design: case without capacitor.output")
    with pytest.raises(DesignError, match=r"missing key capacitor\.output \(a quantity in pF\)"):
        design.load(CASES / "designs" / "missing_key.toml", default_target)


def test_wrong_unit_case(default_target):
    print("design: case with switch.s2.width in ns")
    with pytest.raises(DesignError) as error:
        design.load(CASES / "designs" / "wrong_unit.toml", default_target)
    assert 'switch.s2.width: read "120 ns", expected a quantity in um' in str(error.value)


@pytest.mark.parametrize("section,key,unit", KEYS)
def test_every_missing_key_is_named(default_target, write_edited, section, key, unit):
    print(f"design: without {section}.{key}")
    path = write_edited(design.DEFAULT, section, key, None)
    with pytest.raises(DesignError) as error:
        design.load(path, default_target)
    assert f"missing key {section}.{key} (a quantity in {unit})" in str(error.value)


@pytest.mark.parametrize("section,key,unit", KEYS)
def test_every_wrong_unit_is_named(default_target, write_edited, section, key, unit):
    wrong = OTHER_UNIT[unit]
    print(f"design: {section}.{key} = {wrong}")
    path = write_edited(design.DEFAULT, section, key, f'"{wrong}"')
    with pytest.raises(DesignError) as error:
        design.load(path, default_target)
    assert f'{section}.{key}: read "{wrong}", expected a quantity in {unit}' in str(error.value)


@pytest.mark.parametrize("value", ["13", '"13"', '"13 picofarad"', '"thirteen pF"'])
def test_value_without_unit_or_garbled(default_target, write_edited, value):
    print(f"design: capacitor.flying = {value}")
    path = write_edited(design.DEFAULT, "capacitor", "flying", value)
    with pytest.raises(DesignError, match=r"capacitor\.flying: read .*expected a quantity in pF"):
        design.load(path, default_target)


def test_missing_switch_table(default_target, tmp_path):
    print("design: without [switch.s3]")
    text = design.DEFAULT.read_text()
    start = text.index("[switch.s3]")
    end = text.index("[switch.s4]")
    path = tmp_path / "no_s3.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(DesignError, match=r"missing table \[switch\.s3\]"):
        design.load(path, default_target)


@pytest.mark.parametrize(
    "extra,name",
    [
        ('[switch.s5]\nwidth = "1 um"', "switch.s5"),
        ('[layout]\npitch = "1 um"', "layout"),
    ],
)
def test_unknown_tables(default_target, tmp_path, extra, name):
    print(f"design: unknown {name}")
    path = tmp_path / "unknown.toml"
    path.write_text(design.DEFAULT.read_text() + extra + "\n")
    with pytest.raises(DesignError, match=f"unknown key {name}"):
        design.load(path, default_target)


def test_unknown_key_in_table(default_target, tmp_path):
    print("design: unknown timing.t_off")
    path = tmp_path / "unknown.toml"
    path.write_text(design.DEFAULT.read_text().replace("[timing]", '[timing]\nt_off = "10 ns"'))
    with pytest.raises(DesignError, match=r"unknown key timing\.t_off"):
        design.load(path, default_target)


@pytest.mark.parametrize(
    "section,key,value",
    [
        ("switch.s1", "width", '"0 um"'),
        ("switch.s4", "finger_width", '"-5 um"'),
        ("capacitor", "flying", '"0 pF"'),
        ("capacitor", "unit_side_max", '"0 um"'),
        ("timing", "t_dead", '"0 ns"'),
    ],
)
def test_non_positive_values(default_target, write_edited, section, key, value):
    print(f"design: {section}.{key} = {value}")
    path = write_edited(design.DEFAULT, section, key, value)
    with pytest.raises(DesignError, match=rf"{section}\.{key} must be above 0"):
        design.load(path, default_target)


@pytest.mark.parametrize(
    "value,accepted",
    [('"0.449 um"', False), ('"449 nm"', False), ('"0.45 um"', True), ('"450 nm"', True)],
)
def test_length_minimum(default_target, write_edited, value, accepted):
    print(f"design: switch.s2.length = {value}, {'accepted' if accepted else 'refused'}")
    path = write_edited(design.DEFAULT, "switch.s2", "length", value)
    if accepted:
        assert design.load(path, default_target).switches["s2"].length_um == 0.45
    else:
        with pytest.raises(DesignError, match=r"switch\.s2\.length .* below the sg13_hv_nmos minimum of 0\.45 um"):
            design.load(path, default_target)


@pytest.mark.parametrize("value", ['"121 um"', '"119.999 um"', '"10 um"'])
def test_width_not_whole_fingers(default_target, write_edited, value):
    print(f"design: switch.s3.width = {value} with 20 um fingers")
    path = write_edited(design.DEFAULT, "switch.s3", "width", value)
    with pytest.raises(DesignError, match=r"switch\.s3\.width .* not a whole number of switch\.s3\.finger_width"):
        design.load(path, default_target)


def test_distinct_switches(default_target):
    print("design: a different size for every switch")
    loaded = design.load(CASES / "designs" / "distinct_switches.toml", default_target)
    sizes = {name: (s.width_um, s.length_um, s.finger_width_um, s.fingers) for name, s in loaded.switches.items()}
    assert sizes == {
        "s1": (120, 0.45, 5, 24),
        "s2": (100, 0.5, 4, 25),
        "s3": (90, 0.6, 4.5, 20),
        "s4": (80, 0.45, 10, 8),
    }
    assert loaded.t_dead_ns == 0.5
    assert loaded.flying.side_um <= 70 and loaded.output.side_um <= 70


def test_mim_just_over_is_refused(default_target):
    print("design: MIM just over the limit")
    with pytest.raises(DesignError) as error:
        design.load(CASES / "designs" / "mim_over.toml", default_target)
    assert str(error.value) == (
        "design point tests/cases/designs/mim_over.toml: total MIM area 174800.6 um2 "
        "exceeds the limit of 174800 um2"
    )


def test_mim_just_under_is_accepted(default_target):
    print("design: MIM just under the limit")
    loaded = design.load(CASES / "designs" / "mim_under.toml", default_target)
    assert loaded.mim_area_um2 == pytest.approx(174799.7028, abs=1e-6)
    assert loaded.mim_area_um2 < default_target.mim_area_max_um2


def test_mim_case_totals(default_target):
    print("design: MIM case totals against their comments")
    for name, flying, output, total in [
        ("mim_over", (2, 66.48), (28, 74.91), 174800.5884),
        ("mim_under", (2, 67.65), (28, 74.76), 174799.7028),
    ]:
        raw = tomllib.loads((CASES / "designs" / f"{name}.toml").read_text())["capacitor"]
        flying_bank = capbank("flying", plain(raw["flying"], "pF"), 75)
        output_bank = capbank("output", plain(raw["output"], "pF"), 75)
        assert (flying_bank.units, flying_bank.side_um) == flying
        assert (output_bank.units, output_bank.side_um) == output
        assert 2 * flying_bank.area_um2 + output_bank.area_um2 == pytest.approx(total, abs=1e-6)
        assert 0 < abs(total - 174800) < 5


def test_check_mim_with_unequal_limits(default_target):
    print("design: check_mim against a limit just below and just above the default total")
    loaded = design.load(HAND, default_target)
    area = loaded.mim_area_um2
    tighter = dataclasses.replace(default_target, mim_area_max_um2=area - 0.01)
    looser = dataclasses.replace(default_target, mim_area_max_um2=area + 0.01)
    design.check_mim(loaded, looser)
    with pytest.raises(DesignError, match=r"total MIM area 150683\.434 um2 exceeds the limit of 150683\.424 um2"):
        design.check_mim(loaded, tighter)


@pytest.mark.parametrize("value,accepted", [('"75.01 um"', False), ('"75 um"', True)])
def test_unit_side_limit(default_target, write_edited, value, accepted):
    print(f"design: capacitor.unit_side_max = {value}, {'accepted' if accepted else 'refused'}")
    path = write_edited(design.DEFAULT, "capacitor", "unit_side_max", value)
    if accepted:
        assert design.load(path, default_target).output.side_um <= 75.0
    else:
        with pytest.raises(DesignError, match=r"capacitor\.unit_side_max 75\.01 um exceeds the kit's 75 um"):
            design.load(path, default_target)


# drive, bootstraps, segments and control

@pytest.mark.parametrize("key, value, message", [
    ("s2", '"VDRV"', "drive.s2 reads 'VDRV', expected one of VIN, VP, VQ"),
    ("s1_refill", '"VIN"', "drive.s1_refill reads 'VIN', expected one of VP, VQ"),
    ("s4", '"VQ"', "drive.s4 reads 'VQ', expected one of VDRV, VIN"),
    ("s2", None, "missing key drive.s2 (one of VIN, VP, VQ)"),
])
def test_drive_rails_are_checked(default_target, write_edited, key, value, message):
    print(f"design: drive.{key} = {value}")
    path = write_edited(design.DEFAULT, "drive", key, value)
    with pytest.raises(DesignError) as error:
        design.load(path, default_target)
    assert message in str(error.value)


def test_pump_follows_the_vp_rail(default_target, tmp_path):
    print("design: a VP rail needs bootstrap.pump, and only a VP rail may have one")
    text = design.DEFAULT.read_text()
    vp = tmp_path / "vp.toml"
    vp.write_text(edited(text, "drive", "s2", '"VP"'))
    with pytest.raises(DesignError, match=r"missing key bootstrap\.pump \(a quantity in pF\)"):
        design.load(vp, default_target)
    vp.write_text(edited(text, "drive", "s2", '"VP"').replace("[bootstrap]\n", '[bootstrap]\npump = "10 pF"\n'))
    assert design.load(vp, default_target).bootstraps_pf["pump"] == 10.0
    stray = tmp_path / "stray.toml"
    stray.write_text(edited(edited(text, "drive", "s2", '"VQ"'), "drive", "s1_refill", '"VQ"')
                     .replace("[bootstrap]\n", '[bootstrap]\npump = "10 pF"\n'))
    with pytest.raises(DesignError, match="bootstrap.pump is given but no rail is VP"):
        design.load(stray, default_target)


def undriven(text):
    """A design point's text without the tables of its drivers, which follow every other table."""
    return text[:text.index("\n[driver.")] + "\n"


def segmented_text(wide='"80 um"', leave='"2 ns"'):
    text = undriven(design.DEFAULT.read_text())
    lines = []
    for line in text.splitlines():
        if line.startswith("wide = ") or line.startswith("wide_leave = "):
            continue
        lines.append(line)
        if line.strip() == "[switch.s3]" and wide is not None:
            lines.append(f"wide = {wide}")
        if line.strip() == "[control]" and leave is not None:
            lines.append(f"wide_leave = {leave}")
    return "\n".join(lines) + "\n"


def test_wide_segment_is_read(default_target, tmp_path):
    print("design: S3 with a wide segment of 80 um")
    path = tmp_path / "segmented.toml"
    path.write_text(segmented_text())
    loaded = design.load(path, default_target)
    s3 = loaded.switches["s3"]
    assert (s3.wide_width_um, s3.wide_fingers, s3.segmented) == (80.0, 80 // s3.finger_width_um, True)
    assert loaded.segmented and loaded.wide_leave_ns == 2.0


@pytest.mark.parametrize("wide, leave, message", [
    ('"30 um"', '"2 ns"', "switch.s3.wide 30 um is not a whole number of switch.s3.finger_width"),
    ('"80 ns"', '"2 ns"', 'switch.s3.wide: read "80 ns", expected a quantity in um'),
    ('"80 um"', None, "missing key control.wide_leave (a quantity in ns)"),
    (None, '"2 ns"', "unknown key control.wide_leave (only a design with wide segments has one)"),
    ('"80 um"', '"0.3 ns"', "control.wide_leave 0.3 ns must lie between timing.t_dead and control.t_off_max"),
    ('"80 um"', '"9000 ns"', "control.wide_leave 9000 ns must lie between timing.t_dead and control.t_off_max"),
])
def test_segment_keys_are_checked(default_target, tmp_path, wide, leave, message):
    print(f"design: wide {wide}, wide_leave {leave}")
    path = tmp_path / "segmented.toml"
    path.write_text(segmented_text(wide, leave))
    with pytest.raises(DesignError) as error:
        design.load(path, default_target)
    assert message in str(error.value)


@pytest.mark.parametrize("value, accepted", [('"0.4 ns"', False), ('"0.41 ns"', True)])
def test_longest_t_off_above_dead_time(default_target, write_edited, value, accepted):
    print(f"design: control.t_off_max = {value} against t_DEAD")
    path = write_edited(design.DEFAULT, "control", "t_off_max", value)
    text = path.read_text()
    path.write_text(edited(text, "timing", "t_dead", '"0.4 ns"'))
    if "wide_leave" in text:
        path.write_text(edited(undriven(path.read_text()), "control", "wide_leave", None))
        path.write_text(path.read_text().replace("\nwide = ", "\n# wide = "))
    if accepted:
        assert design.load(path, default_target).t_off_max_ns == 0.41
    else:
        with pytest.raises(DesignError, match=r"control\.t_off_max 0\.4 ns must exceed timing\.t_dead"):
            design.load(path, default_target)
