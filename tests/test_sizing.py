"""Sizing tests"""

import time

import pytest

from eskerpump import cli, design, devices, drivers, model, sizing, target
from eskerpump.sizing import Figures, SizingError
from conftest import CASES

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


@pytest.fixture(scope="module")
def searched():
    print("sizing: device tables of every geometry the search draws, from the shared cache")
    found, ran, count = devices.load(None, list(devices.corners()), devices.BUILD, workers=2, others=False,
                                     shapes=sizing.shapes_searched())
    print(f"sizing: {ran} of {count} sweeps run")
    return found


@pytest.fixture(scope="module")
def rows(default_target):
    return sizing.rows(default_target)


def figures(r_dead=(80.0, 70.0), ripple=(50.0, 40.0), rating=2.6):
    return Figures({}, dict(zip(("ss_cold", "ss_hot"), r_dead)), {}, dict(zip(("tt", "ff_cold"), ripple)),
                   {"S1 bootstrap": rating})


# limits of the constraints

@pytest.mark.parametrize("r_dead, excess", [(86.7 * 1.0001, True), (86.7, False), (86.6999, False)])
def test_r_dead_just_past_its_limit(rows, r_dead, excess):
    print(f"sizing: R_eff at t_DEAD {r_dead} ohm")
    assert (figures(r_dead=(r_dead, 10.0)).violations(rows)["r_dead"] > 0) == excess


@pytest.mark.parametrize("ripple, excess", [(60 / 1.042 + 1e-6, True), (60 / 1.042 - 1e-6, False)])
def test_ripple_just_past_its_limit(rows, ripple, excess):
    print(f"sizing: ripple {ripple} mV against {rows.ripple_max_mv} mV")
    assert (figures(ripple=(ripple, 1.0)).violations(rows)["ripple"] > 0) == excess


@pytest.mark.parametrize("volts, excess", [(3.3001, True), (3.3, False)])
def test_rating_just_past_its_limit(rows, volts, excess):
    print(f"sizing: drive {volts} V against the hv rating")
    assert (figures(rating=volts).violations(rows)["rating"] > 0) == excess


@pytest.mark.parametrize("values", [(90.0, 70.0), (70.0, 90.0)])
def test_worst_corner_in_either_order(rows, values):
    print(f"sizing: R_eff at t_DEAD {values} by corner")
    assert figures(r_dead=values).violations(rows)["r_dead"] == pytest.approx(90.0 / 86.7 - 1)
    ripple = tuple(value * 0.7 for value in values)
    assert figures(ripple=ripple).violations(rows)["ripple"] == pytest.approx(63.0 / (60 / 1.042) - 1)


@pytest.mark.parametrize("agreement, limit", [(0.042, 60 / 1.042), (0.05, 60 / 1.05), (0.0501, 45.0), (None, 45.0)])
def test_ripple_limit_follows_the_agreement(default_target, agreement, limit):
    print(f"sizing: model ripple agreement {agreement}")
    assert sizing.ripple_limit(default_target, agreement) == pytest.approx(limit)


def test_score_ranks_every_miss_below_every_feasible_point(rows):
    print("sizing: a feasible 20 % point against a point 0.01 % past its limit")
    feasible = figures()
    feasible.efficiency = {"tt": 20.0, "ss_hot": 30.0}
    missed = figures(r_dead=(86.7 * 1.0001, 10.0))
    missed.efficiency = {"tt": 90.0}
    assert sizing.score(feasible, rows) == -20.0
    assert sizing.score(missed, rows) > sizing.score(feasible, rows)


def test_refusal_names_the_constraint(rows):
    message = sizing.refuse("r_dead", 91.25, rows)
    print(f"sizing: {message}")
    assert "binding constraint is R_eff at t_OFF = t_DEAD, whose best value 91.25 ohm exceeds its limit of 86.7 ohm" in message


# output bank and written point

@pytest.mark.parametrize("flying_pf", [8.0, 13.0, 19.9])
def test_output_bank_takes_what_the_mim_rule_leaves(default_target, flying_pf):
    flying = design.capbank("flying", flying_pf, sizing.UNIT_SIDE_UM)
    bank = sizing.output_bank(flying, default_target.mim_area_max_um2)
    left = default_target.mim_area_max_um2 - 2 * flying.area_um2
    larger = design.capbank("output", bank.capacitance_pf_requested + 2 * sizing.STEP_PF, sizing.UNIT_SIDE_UM)
    print(f"sizing: Cf {flying_pf} pF leaves {left:.0f} um2, output bank {bank.capacitance_pf_requested} pF")
    assert bank.area_um2 <= left < larger.area_um2


def test_flying_banks_over_the_mim_rule_are_refused():
    flying = design.capbank("flying", 140.0, sizing.UNIT_SIDE_UM)
    with pytest.raises(SizingError, match="the flying banks alone take"):
        sizing.output_bank(flying, 174800.0)


def test_estimated_outline_is_the_drawn_one():
    from eskerpump.layout import capbank

    point = design.load(design.DEFAULT, target.load())
    for bank in (point.flying, point.output):
        print(f"sizing: outline of {bank.name}, {bank.units} units of {bank.side_um} um")
        assert capbank.estimated_outline_um(bank) == capbank.outline_um(bank)


# the search

def test_committed_design_point_is_the_searchs(tmp_path):
    out = tmp_path / "esk_conv.toml"
    start = time.monotonic()
    assert cli.main(["size", "--out", str(out), "-j", "2"]) == 0
    print(f"sizing: eskerpump size took {time.monotonic() - start:.1f} s on 2 workers")
    assert out.read_text() == design.DEFAULT.read_text(), "the committed design point is not the search's"


def test_search_is_deterministic(default_target, searched):
    # Compare the searches alone: a point of one generation may take a rail, such as VP, that
    # no driver of esk_gdrv serves, and size refuses it after the search
    parasitics = model.read_parasitics()
    rows = sizing.rows(default_target)
    sizing.estimated(searched, drivers.tables(workers=2), rows)
    found = []
    for workers in (1, 2):
        print(f"sizing: one generation on {workers} workers")
        result, _ = sizing.search(searched, rows, parasitics, workers, generations=1, report=lambda line: None)
        found.append((result.design, result.score))
    assert found[0] == found[1]


def test_unreachable_target_writes_nothing(searched, tmp_path):
    unreachable = target.load(CASES / "targets" / "unreachable.toml")
    out = tmp_path / "esk_conv.toml"
    with pytest.raises(SizingError) as error:
        sizing.size(unreachable, out, searched, model.read_parasitics(), "test", 2, generations=1)
    print(f"sizing: {error.value}")
    assert "binding constraint is R_eff at t_OFF = t_DEAD, whose best value" in str(error.value)
    assert "exceeds its limit of 20 ohm" in str(error.value)
    assert not out.exists()


def test_written_point_reads_back(default_target):
    point = design.load(design.DEFAULT, default_target)
    again = sizing.text(point, "test", 1)
    print("sizing: the committed point written again")
    body = [line for line in again.splitlines() if not line.startswith("#")]
    assert body == [line for line in design.DEFAULT.read_text().splitlines() if not line.startswith("#")]


@pytest.mark.parametrize("vin, excess", [(2.6, False), (2.71, True)])
def test_vp_refill_past_the_rating(rows, vin, excess):
    point = design.load(CASES / "designs" / "hand.toml", target.load())
    found = sizing.ratings(point, vin)
    print(f"sizing: S1's bootstrap from VP at VIN {vin} V reads {found['S1 bootstrap']:.3f} V")
    assert found["S1 bootstrap"] == pytest.approx(vin + 1.2 - 0.6)
    assert (figures(rating=found["S1 bootstrap"]).violations(rows)["rating"] > 0) == excess
