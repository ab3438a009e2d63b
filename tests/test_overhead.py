"""Driver overhead tables"""

import math
from dataclasses import replace

import pytest

from eskerpump import design, devices, model, overhead, target
from eskerpump.design import Inverter

SUPPLIES = overhead.HV_SUPPLIES


def sweep(supplies=SUPPLIES):
    return overhead.Sweep("s1", "tt", "* deck\n", tuple(supplies))


def output(rows):
    return "\n".join(["ngspice banner", *(f"overhead_row {' '.join(str(v) for v in row)}" for row in rows), "done"])


def good_rows(supplies=SUPPLIES):
    # a driver of 0.1 pF of its own into a 0.4 pF gate
    return [(v, -0.5e-12 * v, 0.4e-12 * v) for v in supplies]


def test_read_good_output():
    print("reading a complete output")
    table = overhead.read(output(good_rows()), sweep())
    assert table.charge_c(2.0) == pytest.approx(0.1e-12 * 2.0)
    assert table.charge_c(2.0, load=True) == pytest.approx(0.5e-12 * 2.0)


def test_drops_the_lowest_supplies_that_do_not_switch():
    print("reading an output whose driver fails at its two lowest supplies")
    rows = good_rows()
    rows[0] = (rows[0][0], -1e-15, 1e-16)
    rows[1] = (rows[1][0], -2e-15, 2e-16)
    table = overhead.read(output(rows), sweep())
    assert table.listed["supplies"][0] == SUPPLIES[2]


def test_scales_below_the_lowest_supply():
    print("asking below the table's lowest supply")
    table = overhead.read(output(good_rows()), sweep())
    lowest = SUPPLIES[0]
    assert table.charge_c(lowest / 2) == pytest.approx(table.charge_c(lowest) / 2)


@pytest.mark.parametrize("broken", ["middle", "top"])
def test_refuses_a_driver_that_fails_above_one_that_switches(broken):
    print(f"reading an output whose driver fails at its {broken} supply")
    rows = good_rows()
    index = len(rows) // 2 if broken == "middle" else -1
    rows[index] = (rows[index][0], -1e-15, 1e-16)
    with pytest.raises(overhead.OverheadError, match="does not switch"):
        overhead.read(output(rows), sweep())


@pytest.mark.parametrize("case", ["empty", "missing", "garbled", "order", "nan", "negative"])
def test_refuses_a_broken_output(case):
    print(f"reading an output that is {case}")
    rows = good_rows()
    text = {
        "empty": "",
        "missing": output(rows[:-1]),
        "garbled": output(rows).replace("overhead_row 2.2", "overhead_row 2.2 x"),
        "order": output([rows[1], rows[0], *rows[2:]]),
        "nan": output(rows).replace(f"{rows[3][1]}", "nan"),
        "negative": output([(v, 0.5e-12 * v, g) for v, _, g in rows]),
    }[case]
    with pytest.raises(overhead.OverheadError):
        overhead.read(text, sweep())


def test_supply_charge_against_hand():
    """One inverter into a 1 pF capacitor: the load's charge is C times the swing, and the inverter's
    own charge a few percent of it."""
    print("simulating one hv inverter into 1 pF at tt")
    stage = Inverter(1.0, 1, 2.0, 1, 0.45)
    deck = overhead.deck("hand", "tt", [stage], "CL g low 1p", True, "s3")
    table, _ = overhead.simulate(deck, build=devices.BUILD / "hand")
    for supply in (1.6, 2.4, 3.0):
        gate = table.charge_c(supply, load=True) - table.charge_c(supply)
        print(f"  {supply} V: load {gate * 1e12:.4f} pC, inverter {table.charge_c(supply) * 1e15:.2f} fC")
        assert gate == pytest.approx(1e-12 * supply, rel=0.01)
        assert 0 < table.charge_c(supply) < 0.1 * gate


@pytest.fixture(scope="module")
def committed():
    return design.load(design.DEFAULT, target.load())


def test_decks_of_the_design_point(committed):
    print("listing the decks of the committed design point")
    decks = overhead.sweeps(committed, "tt")
    names = [deck.name for deck in decks]
    assert names == sorted(committed.drivers) + ["refill_s1", "refill_s3"]
    for deck in decks:
        chain = committed.drivers.get(deck.name)
        lv = chain is not None and not chain.hv
        assert ("sg13_lv_nmos" in deck.deck) == lv and deck.supplies == (overhead.LV_SUPPLIES if lv else
                                                                           overhead.HV_SUPPLIES)
    wide = next(deck for deck in decks if deck.name == "s4w").deck
    assert f"w={committed.switches['s4'].wide_width_um:g}u" in wide


def test_refill_drop_against_hand(committed):
    """The drop that a refill switch leaves, against the fixed point of (d + D) exp(-t / RC) = d."""
    print("reading S3's refill drop at tt")
    tables, _, _ = devices.load(committed, ["tt"], workers=2)
    stage = model.Stage(committed, tables["tt"], 2.4, 1e-3)
    deficit = 0.15
    drop = stage.refill_drop("s3", 2.4, deficit)
    resistance = (tables["tt"].others["sg13_hv_pmos"].on_resistance_ohm_um(2.4, 0.0)
                  / committed.refills["s3"].switch.width_um)
    boot = committed.bootstraps_pf["s3"] * 1e-12
    t_open = committed.t_on_ns * 1e-9 - model.REFILL_SHUT_NS["s3"] * 1e-9
    decay = math.exp(-t_open / (resistance * boot))
    fixed = deficit
    for _ in range(200):
        fixed = (fixed + deficit) * decay
    print(f"  model {drop * 1e3:.3f} mV, fixed point {fixed * 1e3:.3f} mV")
    assert drop == pytest.approx(fixed, rel=1e-6)
    assert drop < deficit


def test_driver_power_at_the_rail_cost(committed):
    """Each driver's charge costs what its switch's gate charge costs per coulomb."""
    print("evaluating the committed design point at tt, 2.4 V, 1 mA")
    tables, _, _ = devices.load(committed, ["tt"], workers=2)
    corner = tables["tt"]
    parasitics, shapes = model.read_parasitics(), model.outlines(committed)
    result = model.evaluate(committed, corner, 2.4, 1e-3, 1.0, parasitics, shapes).terms
    rate = result["rate_mhz"] * 1e6
    for name in model.SWITCHES:
        gate_cost = result[f"p_gate_{name}_uw"] / (2 * result[f"q_{name}_pc"] * rate * 2.4)
        driver = 2 * result[f"q_driver_{name}_pc"] * rate * 2.4 * gate_cost
        print(f"  {name}: {result[f'q_driver_{name}_pc']:.4f} pC, {result[f'p_driver_{name}_uw']:.3f} uW")
        assert result[f"q_driver_{name}_pc"] > 0
        assert result[f"p_driver_{name}_uw"] == pytest.approx(driver, rel=1e-9)
    # Take the drivers' tables away and every driver term falls to 0
    bare = replace(corner, drivers={})
    without = model.evaluate(committed, bare, 2.4, 1e-3, 1.0, parasitics, shapes).terms
    assert all(without[f"p_driver_{name}_uw"] == 0 for name in model.SWITCHES)
    assert without["efficiency_pct"] > result["efficiency_pct"]


def test_missing_driver_table_fails(committed):
    print("evaluating with one driver's table missing")
    tables, _, _ = devices.load(committed, ["tt"], workers=2)
    corner = tables["tt"]
    partial = replace(corner, drivers={key: value for key, value in corner.drivers.items() if key != "s2"})
    with pytest.raises(model.ModelError, match="no overhead table of driver s2"):
        model.evaluate(committed, partial, 2.4, 1e-3, 1.0, model.read_parasitics(), model.outlines(committed))

