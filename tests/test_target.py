"""Target tests"""

import os

import pytest

from eskerpump import target
from eskerpump.target import TargetError
from conftest import CASES, REPOSITORY

KEYS = [
    (section, key, unit)
    for section, fields in target.FIELDS.items()
    for key, (field, unit) in fields.items()
]
OTHER_UNIT = {"V": "2.4 mA", "mA": "0.1 V", "um2": "400000 um", "ohm": "86.7 mV", "mV": "45 ohm", "mW": "0.1 mA"}


def test_default_values():
    print("target: default file")
    loaded = target.load(target.DEFAULT)
    assert target.DEFAULT == REPOSITORY / "targets" / "default.toml"
    assert loaded.kit == "ihp-sg13g2"
    assert (loaded.vin_nominal_v, loaded.vin_minimum_v, loaded.vin_maximum_v) == (2.4, 2.2, 2.6)
    assert loaded.vout_v == 1.0
    assert (loaded.load_minimum_ma, loaded.load_maximum_ma) == (0.1, 1.5)
    assert (loaded.area_max_um2, loaded.mim_area_max_um2) == (400000, 174800)
    assert (loaded.r_dead_max_ohm, loaded.ripple_guard_mv) == (86.7, 45)
    assert (loaded.control_budget_mw, loaded.control_target_mw) == (0.1, 0.05)


def test_nokit_is_refused():
    print("target: kit nokit")
    with pytest.raises(TargetError) as error:
        target.load(CASES / "targets" / "nokit.toml")
    message = str(error.value)
    assert "kit nokit is not available" in message
    assert os.environ["PDK_ROOT"] in message


def test_kit_missing_under_pdk_root(monkeypatch, tmp_path):
    print("target: supported kit absent from PDK_ROOT")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TargetError, match="kit ihp-sg13g2 is not available") as error:
        target.load(target.DEFAULT)
    assert str(tmp_path) in str(error.value)


def test_pdk_root_unset(monkeypatch):
    print("target: PDK_ROOT unset")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TargetError, match="PDK_ROOT is not set"):
        target.load(target.DEFAULT)


def test_missing_file(tmp_path):
    print("target: missing file")
    with pytest.raises(TargetError, match="file not found"):
        target.load(tmp_path / "absent.toml")


def test_garbled_file():
    print("target: garbled TOML")
    with pytest.raises(TargetError, match="garbled.toml: not valid TOML"):
        target.load(CASES / "targets" / "garbled.toml")


def test_missing_key_case():
    print("target: case without output.load_maximum")
    with pytest.raises(TargetError, match=r"missing key output\.load_maximum \(a quantity in mA\)"):
        target.load(CASES / "targets" / "missing_key.toml")


def test_wrong_unit_case():
    print("target: case with input.minimum in mA")
    with pytest.raises(TargetError) as error:
        target.load(CASES / "targets" / "wrong_unit.toml")
    assert 'input.minimum: read "2.2 mA", expected a quantity in V' in str(error.value)


@pytest.mark.parametrize("section,key,unit", KEYS)
def test_every_missing_key_is_named(write_edited, section, key, unit):
    print(f"target: without {section}.{key}")
    path = write_edited(target.DEFAULT, section, key, None)
    with pytest.raises(TargetError) as error:
        target.load(path)
    assert f"missing key {section}.{key} (a quantity in {unit})" in str(error.value)


@pytest.mark.parametrize("section,key,unit", KEYS)
def test_every_wrong_unit_is_named(write_edited, section, key, unit):
    wrong = OTHER_UNIT[unit]
    print(f"target: {section}.{key} = {wrong}")
    path = write_edited(target.DEFAULT, section, key, f'"{wrong}"')
    with pytest.raises(TargetError) as error:
        target.load(path)
    assert f'{section}.{key}: read "{wrong}", expected a quantity in {unit}' in str(error.value)


@pytest.mark.parametrize("value", ["2.4", '"2.4"', '"2.4 volts"', '"two V"'])
def test_value_without_unit_or_garbled(write_edited, value):
    print(f"target: input.nominal = {value}")
    path = write_edited(target.DEFAULT, "input", "nominal", value)
    with pytest.raises(TargetError, match=r"input\.nominal: read .*expected a quantity in V"):
        target.load(path)


def test_unknown_keys(tmp_path):
    print("target: unknown keys")
    text = target.DEFAULT.read_text()
    for extra, name in [('typical = "2.5 V"', "input.typical"), ('[rows]\nripple = "60 mV"', "rows")]:
        section = "[input]" if name.startswith("input") else None
        changed = text.replace(section, f"{section}\n{extra}") if section else text + extra + "\n"
        path = tmp_path / "unknown.toml"
        path.write_text(changed)
        with pytest.raises(TargetError, match=f"unknown key {name}"):
            target.load(path)


def test_kit_missing(tmp_path):
    print("target: no kit key")
    path = tmp_path / "nokey.toml"
    path.write_text(target.DEFAULT.read_text().replace('kit = "ihp-sg13g2"', ""))
    with pytest.raises(TargetError, match="missing key kit"):
        target.load(path)


@pytest.mark.parametrize(
    "section,key,value,accepted",
    [
        ("input", "minimum", '"2.41 V"', False),
        ("input", "minimum", '"2.4 V"', True),
        ("input", "maximum", '"2.39 V"', False),
        ("input", "maximum", '"2.4 V"', True),
        ("output", "load_minimum", '"1.51 mA"', False),
        ("output", "load_minimum", '"1.5 mA"', True),
        ("output", "load_minimum", '"0 mA"', False),
        ("output", "voltage", '"1.1 V"', False),
        ("output", "voltage", '"1.09 V"', True),
        ("limits", "mim_area", '"400001 um2"', False),
        ("limits", "mim_area", '"400000 um2"', True),
    ],
)
def test_ranges(write_edited, section, key, value, accepted):
    print(f"target: {section}.{key} = {value}, {'accepted' if accepted else 'refused'}")
    path = write_edited(target.DEFAULT, section, key, value)
    if accepted:
        target.load(path)
    else:
        with pytest.raises(TargetError, match=f"{section}.{key}"):
            target.load(path)


def test_minimum_above_maximum(write_edited):
    print("target: input.minimum above input.maximum")
    path = write_edited(target.DEFAULT, "input", "nominal", '"2.6 V"')
    path = write_edited(path, "input", "minimum", '"2.61 V"', name="swapped.toml")
    with pytest.raises(TargetError, match="input.minimum"):
        target.load(path)
