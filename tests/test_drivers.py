"""Gate driver tests"""

import importlib.util

import pytest

from eskerpump import design, drivers, netlist
from eskerpump.design import DesignError, Inverter, Switch
from conftest import CASES, REPOSITORY, edited

HAND = CASES / "designs" / "hand.toml"
DRIVERS = CASES / "designs" / "drivers.toml"
# Round capacitances per um for the hand calculations
HV = drivers.Domain("hv", 2.4, 2e-15, 2e-15, 1e-15)
LV = drivers.Domain("lv", 1.2, 2e-15, 2e-15, 1e-15)
PORTS = ("VIN VOUT VSS VDRV VQ CT CB BS1 BS3 IN1 IN2 IN3 IN4 IN1W IN2W IN3W IN4W R1 R3 "
         "G1 G2 G3 G4 G1W G2W G3W G4W").split()


# sizing rule

def test_chain_by_hand():
    print("drivers: 100 um switch at 2 fF/um, stages at 2 and 1 fF/um, taper 14, front taper 6")
    stages = drivers.chain(100.0, HV, 14.0)
    # last stage 200 / 14 = 14.29 fF over 4 fF/um of NMOS: 3.571 um, PMOS 7.143 um, on the 0.05 um step
    # first stage (3.55 * 2 + 7.15) / 6 = 2.375 fF: NMOS 0.594 um, PMOS 1.188 um
    assert stages == [Inverter(0.6, 1, 1.2, 1, 0.45), Inverter(3.55, 1, 7.15, 1, 0.45)]
    estimate = drivers.overhead(stages, 100.0, HV)
    print(f"drivers: estimated overhead {estimate:.5f}")
    assert estimate == pytest.approx((1 + drivers.SELF_LOAD["hv"]) * (2.4 + 14.25) / 200.0)


def test_fingers_by_hand():
    print("drivers: 25 um of hv and 12 um of lv")
    assert drivers.fingers_of(25.0, "hv") == (25.05, 3)
    assert drivers.fingers_of(10.0, "hv") == (10.0, 1)
    assert drivers.fingers_of(12.0, "lv") == (12.0, 3)
    assert drivers.fingers_of(0.01, "hv") == (0.3, 1)
    assert drivers.fingers_of(0.01, "lv") == (0.15, 1)


def test_lv_chain_takes_lv_length():
    stages = drivers.chain(100.0, LV, 14.0)
    print(f"drivers: lv stages {stages}")
    assert {stage.length_um for stage in stages} == {0.13}


def test_large_switch_takes_four_stages():
    stages = drivers.chain(4000.0, HV, 14.0)
    widths = [stage.nmos_width_um for stage in stages]
    print(f"drivers: NMOS widths of a 4000 um switch's chain {widths}")
    assert len(stages) == 4
    assert widths[0] <= drivers.INPUT_NMOS_MAX_UM < widths[1]


def switches(width=60.0, wide=120.0):
    return {name: Switch(width, 0.45, 20.0, int(width // 20), wide, int(wide // 20)) for name in design.SWITCHES}


def sized(**changes):
    values = dict(switches=switches(), domains={"s1": HV, "s2": HV, "s3": HV, "s4": LV},
                  bootstrap_pf={"s1": 0.9, "s3": 3.6}, unit_pf=0.45, refill_ohm_um=9000.0,
                  refill_gate_f_per_um=1.5e-15, t_on_ns=3.96)
    values.update(changes)
    return drivers.size(**values)


def test_refill_and_units_by_hand():
    found, refills, units = sized()
    print(f"drivers: refills {refills}, units {units}")
    # 9000 ohm um * 3.6 pF * 3 / 3.96 ns = 24.55 um in 3 fingers of 8.2 um
    assert refills["s3"].switch == design.RefillSwitch(24.6, 3, 0.4)
    # The refill's inverter is an ordinary one at the front taper, PMOS twice the NMOS
    inverter = refills["s3"].inverter
    assert inverter.pmos_width_um == pytest.approx(2 * inverter.nmos_width_um, abs=2 * drivers.WIDTH_STEP_UM)
    assert inverter.nmos_width_um > drivers.WIDTH_MINIMUM_UM["hv"]
    assert units == {"s1": 2, "s3": 8}
    assert sized(bootstrap_pf={"s1": 0.91, "s3": 3.6})[2]["s1"] == 3
    assert list(found) == list(design.CHAINS)


def test_unsegmented_switch_has_no_wide_chain():
    found, _, _ = sized(switches=switches(wide=0.0))
    print(f"drivers: chains {list(found)}")
    assert list(found) == ["s1", "s2", "s3", "s4"]


@pytest.mark.parametrize("past", [True, False])
def test_overhead_just_past_the_budget(monkeypatch, past):
    estimate = max(drivers.overhead(drivers.chain(width, domain, drivers.TAPER), width, domain)
                   for width in (60.0, 120.0) for domain in (HV, LV))
    budget = estimate * (1 - 1e-6) if past else estimate
    print(f"drivers: largest estimate {estimate:.6f} against a budget of {budget:.6f}")
    monkeypatch.setattr(drivers, "OVERHEAD_BUDGET", budget)
    if past:
        with pytest.raises(drivers.DriverError, match="exceeds the budget"):
            sized()
    else:
        sized()


def test_smaller_taper_is_refused():
    print("drivers: taper 6 against the budget")
    with pytest.raises(drivers.DriverError, match=r"driver\.s1: estimated overhead 0\.\d+ .* at taper 6"):
        sized(taper=6.0)


@pytest.mark.parametrize("rails", [{"s2": "VP", "s1_refill": "VQ", "s4": "VDRV"},
                                   {"s2": "VIN", "s1_refill": "VP", "s4": "VDRV"}])
def test_rails_without_a_driver_are_refused(rails):
    with pytest.raises(drivers.DriverError, match="no driver is sized"):
        drivers.domain_volts(rails, 2.4, 1.0, 1.2)


# design point

def test_design_point_api(default_target):
    point = design.load(DRIVERS, default_target)
    print(f"drivers: {len(point.drivers)} chains, refills {list(point.refills)}, units {point.bootstrap_units}")
    assert list(point.drivers) == list(design.CHAINS)
    for name, chain in point.drivers.items():
        assert chain.domain == name[:2]
        assert chain.hv == (name[:2] != "s4")
        assert len(chain.stages) % 2 == 0
        assert all(isinstance(stage, Inverter) for stage in chain.stages)
        assert all(stage.length_um == (0.45 if chain.hv else 0.13) for stage in chain.stages)
    assert set(point.refills) == {"s1", "s3"}
    assert all(refill.switch.length_um == 0.4 for refill in point.refills.values())
    assert point.bootstrap_units == {"s1": 2, "s3": 8}


def test_older_design_point_reads_without_drivers(default_target):
    point = design.load(HAND, default_target)
    print("drivers: hand.toml has no driver tables")
    assert (point.drivers, point.refills, point.bootstrap_units) == (None, None, None)


def test_render_without_driver_tables_is_refused(default_target):
    point = design.load(HAND, default_target)
    with pytest.raises(DesignError) as error:
        netlist.render(point, "esk_gdrv")
    print(f"drivers: {error.value}")
    assert "esk_gdrv needs the tables [driver.s1]" in str(error.value)
    assert "[bootstrap_units]" in str(error.value)


def test_write_without_driver_tables_writes_nothing(default_target, tmp_path):
    point = design.load(HAND, default_target)
    with pytest.raises(DesignError, match=r"\[driver\.s1\]"):
        netlist.write(point, default_target, tmp_path / "netlist")
    assert not (tmp_path / "netlist").exists()


GARBLED = [
    ("driver.s1", "nmos_width", '["0.3 um", "1.45 ns"]', r'driver\.s1\.nmos_width\[1\]: read "1\.45 ns"'),
    ("driver.s1", "nmos_width", '["0.3 um"]', "the lists of driver.s1 differ in length"),
    ("driver.s1", "nmos_fingers", '[1, "one"]', r"driver\.s1\.nmos_fingers\[1\] reads 'one'"),
    ("driver.s1", "nmos_fingers", '[1, 0]', r"driver\.s1\.nmos_fingers\[1\] reads 0"),
    ("driver.s1", "pmos_width", '"2.9 um"', r"driver\.s1\.pmos_width reads '2\.9 um', expected a list"),
    ("driver.s1", "length", None, r"missing key driver\.s1\.length"),
    ("refill.s3", "fingers", '"3"', r"refill\.s3\.fingers reads '3'"),
    ("refill.s3", "width", '"-1 um"', r"refill\.s3\.width must be above 0 um"),
    ("bootstrap_units", "s3", "8.5", r"bootstrap_units\.s3 reads 8\.5"),
    ("bootstrap_units", "s1", None, r"missing key bootstrap_units\.s1"),
]


@pytest.mark.parametrize("section, key, value, message", GARBLED)
def test_garbled_driver_tables_are_refused(default_target, write_edited, section, key, value, message):
    print(f"drivers: {section}.{key} = {value}")
    path = write_edited(DRIVERS, section, key, value)
    with pytest.raises(DesignError, match=message):
        design.load(path, default_target)


def test_odd_stage_count_is_refused(default_target, tmp_path):
    text = DRIVERS.read_text()
    for key, value in (("nmos_width", '["0.3 um"]'), ("nmos_fingers", "[1]"), ("pmos_width", '["0.5 um"]'),
                       ("pmos_fingers", "[1]")):
        text = edited(text, "driver.s1", key, value)
    path = tmp_path / "odd.toml"
    path.write_text(text)
    print("drivers: a chain of one stage")
    with pytest.raises(DesignError, match="driver.s1 has 1 stages, expected an even count"):
        design.load(path, default_target)


@pytest.mark.parametrize("table", ["[refill.s1]", "[driver.s4w]"])
def test_missing_driver_table_is_named(default_target, tmp_path, table):
    text = DRIVERS.read_text()
    start = text.index(table)
    end = text.index("\n\n", start) + 2
    path = tmp_path / "missing.toml"
    path.write_text(text[:start] + text[end:])
    print(f"drivers: design point without {table}")
    with pytest.raises(DesignError, match=f"missing table \\{table[:-1]}\\]"):
        design.load(path, default_target)


def test_wide_chain_of_a_narrow_switch_is_refused(default_target, tmp_path):
    text = DRIVERS.read_text().replace('wide = "60 um"\nlength', "length", 1)
    path = tmp_path / "narrow.toml"
    path.write_text(text)
    print("drivers: [driver.s1w] for an S1 without a wide segment")
    with pytest.raises(DesignError, match="unknown key driver.s1w"):
        design.load(path, default_target)


# netlist

def parse(text):
    lines = text.splitlines()
    ports = lines[1].split()[2:]
    devices = {}
    for line in lines[2:-1]:
        fields = line.split()
        nodes = [field for field in fields[1:] if "=" not in field]
        devices[fields[0]] = {"nodes": nodes[:-1], "model": nodes[-1],
                              **dict(field.split("=") for field in fields[1:] if "=" in field)}
    return ports, devices


def test_esk_gdrv_ports_and_devices(default_target):
    point = design.load(DRIVERS, default_target)
    ports, devices = parse(netlist.render(point, "esk_gdrv"))
    stages = sum(len(chain.stages) for chain in point.drivers.values())
    print(f"drivers: esk_gdrv with {len(devices)} devices, {stages} stages")
    assert ports == PORTS
    assert len(devices) == 2 * stages + 2 * 3 + 2 == 40
    for name, device in devices.items():
        drain, gate, source, bulk = device["nodes"]
        if device["model"].endswith("nmos"):
            assert bulk == "VSS", name
        else:
            assert bulk == source, name
    assert devices["XB3"]["nodes"] == ["BS3", "CB", "BS3", "BS3"] and devices["XB3"]["m"] == "8"
    assert devices["XB1"]["nodes"] == ["BS1", "CT", "BS1", "BS1"] and devices["XB1"]["m"] == "2"
    assert (devices["XB1"]["w"], devices["XB1"]["l"], devices["XB1"]["ng"]) == ("40u", "2.5u", "4")
    assert devices["XR3"]["nodes"] == ["VIN", "RG3", "BS3", "BS3"]
    assert devices["XR1"]["nodes"] == ["VQ", "RG1", "BS1", "BS1"]
    assert devices["XD4_2N"]["model"] == "sg13_lv_nmos" and devices["XD4_2P"]["nodes"][2:] == ["VDRV", "VDRV"]
    assert devices["XD2_2P"]["nodes"][2:] == ["VIN", "VIN"] and devices["XD2_2N"]["nodes"][2] == "VOUT"
    assert devices["XD1_1N"]["nodes"][:3] == ["N1_1", "IN1", "CT"]
    assert devices["XD1W_2P"]["nodes"][:3] == ["G1W", "N1W_1", "BS1"]


def test_esk_gdrv_on_vq_and_vin(default_target, tmp_path):
    text = edited(edited(DRIVERS.read_text(), "drive", "s2", '"VQ"'), "drive", "s4", '"VIN"')
    path = tmp_path / "vq.toml"
    path.write_text(text)
    point = design.load(path, default_target)
    print("drivers: S2 on VQ and S4 on VIN")
    ports, devices = parse(netlist.render(point, "esk_gdrv"))
    assert devices["XD2_2P"]["nodes"][2:] == ["VQ", "VQ"]
    assert devices["XD4_2P"]["nodes"][2:] == ["VIN", "VIN"]


def test_committed_esk_gdrv_is_rendered(default_target):
    print("drivers: netlist/esk_gdrv.spice against the design point")
    point = design.load(design.DEFAULT, default_target)
    assert (REPOSITORY / "netlist" / "esk_gdrv.spice").read_text() == netlist.render(point, "esk_gdrv")


def test_taper_deck_renders(default_target):
    print("drivers: the taper bench's deck of S1 at tt")
    spec = importlib.util.spec_from_file_location("taper", CASES / "drivers" / "taper.py")
    taper = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(taper)
    from eskerpump import devices

    point = design.load(DRIVERS, default_target)
    stages = point.drivers["s1"].stages
    text = taper.deck("s1", stages, "hv", 60.0, devices.corner("tt"), 2.4)
    assert "XN2 out n1 low 0 sg13_hv_nmos" in text and "XS low gate low 0 sg13_hv_nmos w=60u l=0.45u ng=3" in text
    assert "set num_threads=1" in text
