"""Agreement check tests"""

import math
from dataclasses import replace

import pytest

from eskerpump import agreement, cli, design, devices, model, netlist, ngspice, openloop, target
from eskerpump.agreement import CompareError, Comparison, compare, worst
from conftest import CASES

POINTS = CASES / "sizings" / "agreement.toml"
LOGS = CASES / "agreement"


@pytest.fixture(scope="module")
def point():
    return design.load(CASES / "designs" / "floating.toml", target.load())


@pytest.fixture(scope="module")
def pumped(point):
    """The design point on the plan's earlier drive, S2 and S1's refill from VP, with a pump."""
    return replace(point, rails={"s2": "VP", "s1_refill": "VP", "s4": "VDRV"},
                   bootstraps_pf=dict(point.bootstraps_pf, pump=10.0))


def segmented(design, names=("s1", "s3")):
    """The design with a wide segment of two fingers on each switch named."""
    switches = {name: replace(switch, wide_width_um=40.0, wide_fingers=2) if name in names else switch
                for name, switch in design.switches.items()}
    return replace(design, switches=switches)


@pytest.fixture(scope="module")
def tt_tables(point, tmp_path_factory):
    print("agreement: device tables of the design point at tt in a fresh folder")
    found, _, _ = devices.load(point, ["tt"], tmp_path_factory.mktemp("tables"), others=False)
    return found["tt"]


# limits of one comparison

@pytest.mark.parametrize("ratio, missed", [(1.1501, True), (1.1499, False), (0.8499, True), (0.8501, False)])
def test_comparison_limit(ratio, missed):
    print(f"agreement: model at {ratio} times ngspice")
    comparison = compare("case", "output resistance", "ohm", 100.0 * ratio, 100.0)
    assert comparison.missed == missed
    assert comparison.line().startswith("MISS" if missed else "ok")


def test_comparison_sense():
    print("agreement: the deviation is the model's, taken against ngspice")
    assert compare("case", "efficiency", "%", 55.0, 50.0).deviation == pytest.approx(0.1)
    assert compare("case", "efficiency", "%", 45.0, 50.0).deviation == pytest.approx(-0.1)


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -1.0, None, "12"])
def test_comparison_refuses_unreadable_figures(value):
    print(f"agreement: comparison refuses {value!r}")
    with pytest.raises(CompareError, match="not a positive number"):
        compare("case", "ripple", "mV", value, 10.0)
    with pytest.raises(CompareError, match="not a positive number"):
        compare("case", "ripple", "mV", 10.0, value)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_takes_the_largest_deviation(order):
    print(f"agreement: worst of three in order {order}")
    found = [Comparison("a", "r", "ohm", 105.0, 100.0), Comparison("b", "r", "ohm", 88.0, 100.0),
             Comparison("c", "r", "ohm", 110.0, 100.0)]
    assert worst([found[index] for index in order]).point == "b"


def test_worst_of_nothing_fails():
    with pytest.raises(CompareError, match="no comparisons"):
        worst([])


@pytest.mark.parametrize("offset, missed", [(5.1e-3, True), (4.9e-3, False), (-5.1e-3, True), (-4.9e-3, False)])
def test_vout_comparison_limit(offset, missed):
    print(f"agreement: model VOUT {offset * 1e3:+.1f} mV from ngspice")
    comparison = compare("case", "VOUT", "V", 0.95 + offset, 0.95, agreement.VOUT_TOLERANCE_V, True)
    assert comparison.deviation == pytest.approx(offset)
    assert comparison.missed == missed
    assert "limit 5 mV" in comparison.line()


@pytest.mark.parametrize("ngspice, missed", [(-10.1, True), (-9.9, False), (10.1, True), (9.9, False)])
def test_signed_comparison_limit(ngspice, missed):
    print(f"agreement: a return of nothing against {ngspice} uA, within 10 uA")
    comparison = compare("case", "gate current returned into VOUT", "uA", 0.0, ngspice, 10.0, True, signed=True)
    assert comparison.missed == missed
    assert comparison.deviation == pytest.approx(-ngspice)
    assert "limit 10 uA" in comparison.line()


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "0", True])
def test_signed_comparison_refuses_unreadable_figures(value):
    print(f"agreement: a signed comparison refuses {value!r}")
    with pytest.raises(CompareError, match="is not a number"):
        compare("case", "returned", "uA", value, 1.0, 10.0, True, signed=True)
    with pytest.raises(CompareError, match="is not a number"):
        compare("case", "returned", "uA", 1.0, value, 10.0, True, signed=True)


def test_signed_comparison_must_be_absolute():
    print("agreement: a relative comparison of figures that may be zero is refused")
    with pytest.raises(CompareError, match="must be absolute"):
        compare("case", "returned", "uA", 0.0, 1.0, signed=True)


@pytest.mark.parametrize("limit", [0.0, -1.0, math.nan])
def test_comparison_refuses_a_limit_of_nothing(limit):
    print(f"agreement: a limit of {limit} is refused")
    with pytest.raises(CompareError, match="limit"):
        compare("case", "returned", "uA", 0.0, 1.0, limit, True, signed=True)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_weighs_each_limit(order):
    print(f"agreement: worst of a 4 mV VOUT miss and a 12 % one, order {order}")
    found = [compare("a", "VOUT", "V", 0.954, 0.95, agreement.VOUT_TOLERANCE_V, True),
             compare("b", "ripple", "mV", 11.2, 10.0)]
    assert worst([found[index] for index in order]).point == "a"


# listed misses

def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text("release:model:devices   a reason\n" + text)
    return path


def test_listed_miss_and_stale_row(tmp_path):
    print("agreement: a listed miss passes, an unlisted one fails, a row without a miss is stale")
    listed = compare("narrow ss_hot", "S3 gate charge per turn-on", "pC", 0.80, 1.0)
    unlisted = compare("unequal ff_cold", "ripple", "mV", 0.80, 1.0)
    within = compare("design point", "efficiency", "%", 1.0, 1.0)
    assert listed.row == "tests:check-model:narrow_ss_hot:s3_gate_charge_per_turn_on"
    rows = agreement.listed_rows(pending(tmp_path, f"{listed.row}   reads 20 % low\n"
                                                   f"{within.row}   once missed\n"))
    marked, stale = agreement.mark_listed([listed, unlisted, within], rows)
    assert [comparison.listed for comparison in marked] == [True, False, True]
    assert marked[0].line().startswith("MISS, listed") and marked[1].line().startswith("MISS ")
    assert stale == [within.row]
    # A row of a comparison that did not run is stale for the committed points only
    assert agreement.mark_listed([listed, unlisted], rows)[1] == [within.row]
    assert agreement.mark_listed([listed, unlisted], rows, whole=False)[1] == []


def test_listed_rows_refused(tmp_path):
    print("agreement: a listed row without a reason, and no pending list, fail")
    with pytest.raises(CompareError, match="gives no reason"):
        agreement.listed_rows(pending(tmp_path, "tests:check-model:a:b\n"))
    with pytest.raises(CompareError, match="no pending list"):
        agreement.listed_rows(tmp_path / "absent")


def test_committed_pending_rows_read():
    print("agreement: the committed pending list reads")
    rows = agreement.listed_rows()
    assert all(row.startswith(agreement.LISTED) for row in rows)


# ngspice output

def test_read_log_reads_every_figure():
    print("agreement: a complete run reads")
    figures = agreement.read_log((LOGS / "complete.txt").read_text(), "complete.txt")
    assert set(figures) == set(agreement.FIGURES)
    assert figures["vout_mean_v"] == pytest.approx(1.0036)


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty"),
    ("garbled.txt", "not a number"),
    ("missing_figure.txt", "no q_s4_c"),
    ("twice.txt", "printed twice"),
    ("timestep.txt", "ngspice failed: doAnalyses"),
])
def test_read_log_refuses_bad_runs(name, message):
    print(f"agreement: run output {name} is refused")
    with pytest.raises(CompareError, match=message):
        agreement.read_log((LOGS / name).read_text(), name)


UNRUN = "* a deck that never reaches ngspice\n.end\n"


def cached(tmp_path, text):
    """A cache entry of the deck UNRUN holding text as its figures."""
    folder = tmp_path / ngspice.key(devices.model_hash(), devices.spiceinit(), UNRUN)
    folder.mkdir()
    (folder / "figures.txt").write_text(text)
    return folder


def test_garbled_cache_fails(tmp_path):
    print("agreement: a garbled cached result fails the check and is not run again")
    folder = cached(tmp_path, (LOGS / "garbled.txt").read_text())
    with pytest.raises(CompareError, match="not a number"):
        agreement.simulate(UNRUN, tmp_path)
    assert not (folder / "deck.sp").exists()


def test_cache_without_processor_time_fails(tmp_path):
    print("agreement: a cached result without its processor time fails")
    cached(tmp_path, (LOGS / "complete.txt").read_text())
    with pytest.raises(CompareError, match="no processor time"):
        agreement.simulate(UNRUN, tmp_path)


def test_cache_returns_the_run(tmp_path):
    print("agreement: a cached result is read back without ngspice")
    cached(tmp_path, (LOGS / "complete.txt").read_text() + "seconds = 2.500\n")
    outcome = agreement.simulate(UNRUN, tmp_path)
    assert not outcome.ran and outcome.seconds == 2.5
    assert outcome.figures["q_in_c"] == pytest.approx(9.57265e-11)


def test_failed_ngspice_run_fails(tmp_path):
    print("agreement: a deck that ngspice refuses fails the check")
    with pytest.raises(CompareError, match="exit status|ngspice failed|no window_s"):
        agreement.simulate("* broken deck\nX1 a b nosuchcell\n.end\n", tmp_path)


# figures of one run

def figures(**changes):
    values = agreement.read_log((LOGS / "complete.txt").read_text(), "complete.txt")
    values.update(changes)
    return values


@pytest.mark.parametrize("rails, costs", [
    ({"s2": "VQ", "s1_refill": "VQ", "s4": "VDRV"}, (1, 1)),
    ({"s2": "VP", "s1_refill": "VP", "s4": "VDRV"}, (2, 2)),
    ({"s2": "VIN", "s1_refill": "VQ", "s4": "VIN"}, (1, 1)),
    ({"s2": "VQ", "s1_refill": "VP", "s4": "VDRV"}, (2, 1)),
])
def test_measured_against_hand(point, rails, costs):
    print(f"agreement: R_OUT, efficiency and gate charge of a run on rails {rails} against a hand calculation")
    t_off = 7.3e-9
    found = agreement.measured(figures(), replace(point, rails=rails), 2.4, 1e-3, t_off, "complete.txt")
    window = 10 * 2 * (3e-9 + t_off)
    # VIN's own charge, then S1, S2, S3 and S4 at their rails' costs; S3 and S4 cost 1 from VIN or VDRV
    cost_s1, cost_s2 = costs
    drawn = 9.57265e-11 + cost_s1 * 1.21415e-11 + cost_s2 * 1.25549e-11 + 1.2512e-11 + 5.42908e-12
    assert found["r_out_ohm"] == pytest.approx((1.2 - 1.0036) / 1e-3)
    assert found["efficiency_pct"] == pytest.approx(100 * 1.0036e-3 / (2.4 * drawn / window))
    assert found["ripple_mv"] == pytest.approx(1e3 * (1.02006 - 0.980855))
    assert found["q_s4_pc"] == pytest.approx(5.42908 / 20)


@pytest.mark.parametrize("name", ["q_s1_c", "q_s2_c", "q_s3_c", "q_s4_c", "q_in_c"])
def test_measured_refuses_a_missing_rail(point, name):
    print(f"agreement: a run without {name} is refused")
    values = figures()
    del values[name]
    with pytest.raises(CompareError, match=f"no {name} in the run's figures"):
        agreement.measured(values, point, 2.4, 1e-3, 7.3e-9, "case")


def test_measured_refuses_a_rail_without_cost(point):
    print("agreement: a rail that the model gives no cost is refused")
    with pytest.raises(CompareError, match="rail 'VX' of S2 has no cost"):
        agreement.measured(figures(), replace(point, rails=dict(point.rails, s2="VX")), 2.4, 1e-3, 7.3e-9, "case")


@pytest.mark.parametrize("change, message", [
    ({"window_s": 2.0e-7}, "not 10 periods"),
    ({"vout_mean_v": 1.25}, "outside 0 to VIN/2"),
    ({"vout_mean_v": -0.1}, "outside 0 to VIN/2"),
    ({"q_s2_c": -1e-12}, "rail of S2 delivered"),
    ({"vout_second_v": 1.0036 + 0.0021}, "not settled"),
    ({"vout_second_v": 1.0036 - 0.0021}, "not settled"),
])
def test_measured_refuses_bad_runs(point, change, message):
    print(f"agreement: run with {change} is refused")
    changed = figures(vout_first_v=1.0036, **change)
    with pytest.raises(CompareError, match=message):
        agreement.measured(changed, point, 2.4, 1e-3, 7.3e-9, "case")


def test_measured_accepts_drift_inside_the_limit(point):
    print("agreement: drift just inside 1 % of VIN/2 - VOUT")
    agreement.measured(figures(vout_first_v=1.0036, vout_second_v=1.0036 + 0.0019), point, 2.4, 1e-3, 7.3e-9,
                       "case")


@pytest.mark.parametrize("rail", agreement.RAILS)
@pytest.mark.parametrize("ratio, settled", [(1.0101, False), (0.9899, False), (1.0099, True), (0.9901, True)])
def test_rail_settle_check(point, rail, ratio, settled):
    print(f"agreement: {rail} delivers {ratio} times its first half's charge in the second, VOUT holding")
    first = figures()[f"q_{rail}_first_c"]
    changed = figures(vout_first_v=1.0036, vout_second_v=1.0036, **{f"q_{rail}_second_c": first * ratio})
    reason = agreement.unsettled(changed, 2.4, point)
    assert (reason is None) == settled, reason
    if not settled:
        assert "second, more than 1% apart" in reason
        with pytest.raises(CompareError, match="not settled"):
            agreement.measured(changed, point, 2.4, 1e-3, 7.3e-9, "case")


@pytest.mark.parametrize("rail", ["s1", "s3"])
@pytest.mark.parametrize("part, settled", [(1.01, False), (-1.01, False), (0.99, True), (-0.99, True)])
def test_bootstrap_store_check(point, rail, part, settled):
    print(f"agreement: the bootstraps of {rail.upper()} store {part} % of their rail's charge, every half alike")
    values = figures()
    for pairs in agreement.BOOTSTRAPS.values():
        for top, _ in pairs:
            values[f"boot_{top}_end_v"] = values[f"boot_{top}_from_v"]
    top = agreement.BOOTSTRAPS[rail][0][0]
    # The design point's own capacitance, 3 pF on S1 and 9 pF on S3
    capacitance = point.bootstraps_pf[rail] * 1e-12
    values[f"boot_{top}_end_v"] += part / 100 * values[f"q_{rail}_c"] / capacitance
    reason = agreement.unsettled(values, 2.4, point)
    assert (reason is None) == settled, reason
    if not settled:
        assert f"the bootstraps of {rail.upper()} store" in reason


def test_settled_fixture(point):
    print("agreement: the committed run is settled on VOUT and every rail")
    assert agreement.unsettled(figures(), 2.4, point) is None


# points and variants

def test_committed_points():
    print("agreement: the committed points")
    points = agreement.read_points(POINTS)
    assert [point.name for point in points][:3] == ["slow", "fast", "design point"]
    assert sum(point.speed for point in points) == 3
    assert [point.name for point in points if point.gate_charge] == [
        "design point", "narrow ss_hot", "narrow ss_hot floor", "unsolvable"]
    assert [point.name for point in points if point.vout] == [
        "design point ss_cold floor", "design point ss_hot floor", "narrow ss_hot floor"]
    assert [point.name for point in points if point.returned] == ["design point", "narrow ss_hot"]
    assert all(point.t_off is None for point in points if point.vout)
    assert sorted(point.corner for point in points if point.ripple and point.vin == 2.6) == [
        "ff_cold", "ff_hot", "ss_cold", "ss_hot", "tt"]
    assert all(point.wide and point.large for point in points[:3])
    assert (POINTS.parent / "design_point.toml").resolve() == design.DEFAULT.resolve()


def edited_points(tmp_path, key, value):
    """Copy of the committed points with one key of the first point set, or removed where value is None."""
    head, first, *rest = POINTS.read_text().split("[[point]]\n")
    lines = [line for line in first.splitlines() if not line.startswith(f"{key} =")]
    if value is not None:
        lines.insert(1, f"{key} = {value}")
    path = tmp_path / "points.toml"
    path.write_text("[[point]]\n".join([head, "\n".join(lines) + "\n\n", *rest]))
    return path


def test_resolve_marks_the_t_dead_points(point):
    print("agreement: a t_dead point takes the sizing's t_DEAD and switches its wide segments, a timed one does not")
    points = {found.name: found for found in agreement.read_points(POINTS)}
    floor = agreement.resolve(points["design point ss_hot floor"], point)
    assert floor.t_off == pytest.approx(point.t_dead_ns * 1e-9) and floor.at_dead
    timed = agreement.resolve(points["design point"], point)
    assert timed is points["design point"] and not timed.at_dead
    split = segmented(point)
    assert agreement.Run(floor, "sizing", split, None).wide_on
    assert not agreement.Run(timed, "sizing", split, None).wide_on
    assert not agreement.Run(floor, "sizing", point, None).wide_on


def test_points_take_the_sizing_s_t_dead(tmp_path):
    print("agreement: t_off = t_dead reads as the sizing's own t_DEAD")
    first = agreement.read_points(edited_points(tmp_path, "t_off", '"t_dead"'))[0]
    assert first.t_off is None
    with pytest.raises(CompareError, match="expected a quantity in ns"):
        agreement.read_points(edited_points(tmp_path, "t_off", '"t_floor"'))
    with pytest.raises(CompareError, match="vout reads 'yes'"):
        agreement.read_points(edited_points(tmp_path, "vout", '"yes"'))


@pytest.mark.parametrize("key, value, message", [
    ("vin", '"2.4"', "expected a quantity in V"),
    ("t_off", '"-1 ns"', "must be above 0"),
    ("corner", '"nocorner"', "unknown corner 'nocorner'"),
    ("wide", "0", "not a whole number"),
    ("wide", "true", "not a whole number"),
    ("large", None, "give both wide and large"),
    ("name", None, "missing key name"),
    ("gate_charge", '"yes"', "not true or false"),
])
def test_points_refused(tmp_path, key, value, message):
    print(f"agreement: first point with {key} = {value} is refused")
    with pytest.raises(CompareError, match=message):
        agreement.read_points(edited_points(tmp_path, key, value))


def test_points_refuse_unknown_key_and_twice_named(tmp_path):
    text = POINTS.read_text()
    (tmp_path / "unknown.toml").write_text(text.replace('name = "slow"', 'name = "slow"\nspeedy = true', 1))
    with pytest.raises(CompareError, match="unknown key speedy"):
        agreement.read_points(tmp_path / "unknown.toml")
    (tmp_path / "twice.toml").write_text(text.replace('name = "fast"', 'name = "slow"', 1))
    with pytest.raises(CompareError, match="given twice"):
        agreement.read_points(tmp_path / "twice.toml")


@pytest.mark.parametrize("name", ["missing.toml", "empty.toml"])
def test_points_refuse_missing_and_empty_files(tmp_path, name):
    (tmp_path / "empty.toml").write_text("# no points\n")
    with pytest.raises(CompareError):
        agreement.read_points(tmp_path / name)


def test_variants(point):
    print("agreement: wide, large and steady variants of the design point")
    points = agreement.read_points(POINTS)
    third = points[2]
    wide = agreement.variant(point, "wide", third)
    assert wide.switches["s1"].width_um == 120 * third.wide and wide.switches["s1"].fingers == 6 * third.wide
    split = agreement.variant(segmented(point), "wide", third).switches
    assert (split["s1"].wide_width_um, split["s1"].wide_fingers) == (40 * third.wide, 2 * third.wide)
    assert not split["s2"].segmented
    assert wide.flying == point.flying
    assert wide.output.capacitance_pf == pytest.approx(point.output.capacitance_pf * agreement.OUTPUT, rel=1e-3)
    large = agreement.variant(point, "large", third)
    assert large.flying.capacitance_pf == pytest.approx(point.flying.capacitance_pf * third.large, rel=1e-3)
    assert large.switches == point.switches
    assert agreement.variant(point, "held", third) is point
    with pytest.raises(CompareError, match="unknown run kind"):
        agreement.variant(point, "narrow", third)


def test_start_in_the_slow_limit(point, pumped, tt_tables):
    print("agreement: the runs' start against the slow-limit hand calculation")
    flying = tt_tables.mim.capacitance_f(point.flying.side_um, point.flying.units)
    output = tt_tables.mim.capacitance_f(point.output.side_um, point.output.units)
    held = agreement.held(point, tt_tables, 2.4, 1e-3)
    begin = agreement.start(point, tt_tables, 2.4, 1e-3, 7.3e-9, held)
    # VOUT ends t_ON where the flying capacitors leave it and falls by I t_OFF / Cout before the next
    low = 1.2 - 1e-3 * 10.3e-9 / (4 * flying) - 1e-3 * 7.3e-9 / output
    print(f"  VOUT {begin.vout} V against {low:.4f} V")
    assert begin.vout == pytest.approx(low, abs=0.01)
    # In the slow limit the flying capacitor swings between VOUT and VIN - VOUT
    assert begin.ct1 == pytest.approx(begin.vout, abs=0.05)
    assert begin.cb2 == pytest.approx(begin.vout, abs=0.05)
    # The gate charge that S1 and S2 return from VP lifts VOUT, and VQ returns none
    lifted = agreement.start(pumped, tt_tables, 2.4, 1e-3, 7.3e-9).vout
    level = agreement.start(pumped, tt_tables, 2.4, 1e-3, 7.3e-9, agreement.held(pumped, tt_tables, 2.4, 1e-3)).vout
    print(f"  VOUT with VP {lifted} V, held {level} V; with VQ {agreement.start(point, tt_tables, 2.4, 1e-3, 7.3e-9).vout} V")
    assert lifted > level + 0.005
    assert agreement.start(point, tt_tables, 2.4, 1e-3, 7.3e-9).vout < begin.vout + 0.002


@pytest.mark.parametrize("sizing", ["design point", "pumped"])
def test_start_of_the_bootstraps(point, pumped, tt_tables, sizing):
    print(f"agreement: each bootstrap of the {sizing} starts where its refill leaves it, less its gate charge")
    design = point if sizing == "design point" else pumped
    begin = agreement.start(design, tt_tables, 2.4, 1e-3, 7.3e-9)
    supply = model.Stage(design, tt_tables, 2.4, 1e-3).supply(begin.vout)
    charges = supply.charges
    s1, s3 = (design.bootstraps_pf[name] * 1e-12 for name in ("s1", "s3"))
    assert begin.ct2 == pytest.approx(2.4) and begin.cb1 == 0.0 and begin.r13 == pytest.approx(2.4)
    if sizing == "design point":
        # S1 refills from VQ, which S3's bootstrap supplies with S2's gate and S1's refill
        droop_s3 = (charges["s1"] + charges["s2"] + charges["s3"]) / s3
        rail = begin.vout + 2.4 - droop_s3
    else:
        # S1 refills from VP, which droops by the charge of S1 and S2 on the 10 pF pump
        droop_s3 = charges["s3"] / s3
        rail = 2.4 + model.VDRV_V - (charges["s1"] + charges["s2"]) / 10e-12
    print(f"  S3's droop {droop_s3 * 1e3:.0f} mV, S1's rail {rail:.4f} V")
    # The model's levels lag its last round of droop by up to 0.5 mV, so hold each within 1 mV
    assert begin.r11 == pytest.approx(rail, abs=1e-3)
    assert begin.r21 - begin.ct2 == pytest.approx(rail - begin.ct1 - charges["s1"] / s1, abs=1e-3)
    assert begin.r23 - begin.cb2 == pytest.approx(2.4 - droop_s3, abs=1e-3)


def test_ending_starts_the_next_run():
    print("agreement: the next run starts from the end state that the run printed")
    begin = agreement.ending(figures())
    assert begin == agreement.Start(0.980903, 1.02173, -0.00810689, 3.04669, 1.66009, 3.60078, 5.62085, 2.53113,
                                    4.19307)


def settle_case(point, monkeypatch, unsettled_runs):
    """A run whose first unsettled_runs decks drift on S3's rail, from a stand-in for ngspice."""
    texts = []

    def fake(text, build, kit, models):
        texts.append(text)
        drifting = len(texts) <= unsettled_runs
        values = figures(q_s3_second_c=figures()["q_s3_first_c"] * (1.05 if drifting else 1.0))
        return agreement.Outcome(values, 1.5, True, build)

    monkeypatch.setattr(agreement, "simulate", fake)
    third = agreement.read_points(POINTS)[2]
    run = agreement.Run(third, "sizing", point, None, 0.0, agreement.Start(1.0, 1.1, 0.0, 2.4, 1.05, 3.6, 4.9,
                                                                            2.4, 3.4))
    return run, texts


@pytest.mark.parametrize("unsettled_runs", [0, 1, agreement.RESTARTS])
def test_unsettled_run_starts_again(point, monkeypatch, tmp_path, unsettled_runs):
    print(f"agreement: a run unsettled {unsettled_runs} times starts again from its end state")
    run, texts = settle_case(point, monkeypatch, unsettled_runs)
    agreement.settle(run, tmp_path, devices.KIT, "models")
    assert run.restarts == unsettled_runs and len(texts) == unsettled_runs + 1
    assert run.seconds == pytest.approx(1.5 * (unsettled_runs + 1))
    if unsettled_runs:
        assert ".ic v(VOUT)=0.980903 v(CT1)=1.02173" in texts[1]


def test_run_never_settled_fails(point, monkeypatch, tmp_path):
    print("agreement: a run still unsettled after every restart fails")
    run, texts = settle_case(point, monkeypatch, agreement.RESTARTS + 1)
    with pytest.raises(CompareError, match="not settled after 3 restarts.*rail of S3"):
        agreement.settle(run, tmp_path, devices.KIT, "models")
    assert len(texts) == agreement.RESTARTS + 1


def returned_case(third, bench_in, held_in):
    terms = model.Result("tt", 2.4, 1e-3, {"p_out_uw": 1000.0, "p_in_uw": 1900.0, "p_control_uw": 100.0,
                                           "p_pump_uw": 0.0, "r_eff_ohm": 200.0, "r_ssl_ohm": 200.0,
                                           "r_fsl_ohm": 75.0, "i_return_ua": 118.0, "rate_mhz": 50.0,
                                           **{f"q_{name}_pc": 0.6 for name in model.SWITCHES}})
    bench = {"efficiency_pct": 53.0, "r_out_ohm": 196.0, "i_in_ua": bench_in,
             **{f"q_{name}_pc": 0.6 for name in model.SWITCHES}}
    held = dict(bench, i_in_ua=held_in)
    return {"sizing": (terms, bench), "held": (terms, held), "wide": (terms, {"r_out_ohm": 200.0}),
            "large": (terms, {"r_out_ohm": 75.0})}


def test_returned_current_against_held_rails(pumped):
    print("agreement: the bench's returned current is twice the input current saved against held rails")
    third = agreement.read_points(POINTS)[2]
    assert third.returned
    results = returned_case(third, 465.0, 508.0)
    found = {comparison.what: comparison for comparison in agreement.comparisons_of(third, results, pumped)}
    returned = found["gate current returned into VOUT"]
    assert returned.ngspice == pytest.approx(86.0) and returned.model == 118.0 and returned.missed
    assert not returned.absolute
    # Held rails that draw less than the run itself leave nothing to compare
    with pytest.raises(CompareError, match="not a positive number"):
        agreement.comparisons_of(third, returned_case(third, 465.0, 460.0), pumped)


@pytest.mark.parametrize("saved, missed", [(9.05, True), (8.95, False), (-9.05, True), (-8.95, False)])
def test_returned_current_on_vq(point, saved, missed):
    print(f"agreement: on VQ the model returns nothing, against a bench that saves {saved} uA of VIN")
    third = agreement.read_points(POINTS)[2]
    assert point.rails["s2"] == point.rails["s1_refill"] == "VQ" and not agreement.returns(point)
    results = returned_case(third, 465.0, 465.0 + saved)
    results["sizing"][0].terms["i_return_ua"] = 0.0
    found = {comparison.what: comparison for comparison in agreement.comparisons_of(third, results, point)}
    returned = found["gate current returned into VOUT"]
    # 15 % of S1's and S2's gate current, 2 x 50 MHz x 1.2 pC = 120 uA, is 18 uA, twice 9 uA saved
    assert returned.absolute and returned.limit == pytest.approx(18.0)
    assert returned.ngspice == pytest.approx(2 * saved) and returned.missed == missed


@pytest.mark.parametrize("rail, returning", [("VP", True), ("VIN", True), ("VQ", False)])
def test_returns_follow_s2_and_s1_refill(point, rail, returning):
    print(f"agreement: S2 on {rail} with S1's refill on VQ returns gate charge: {returning}")
    assert agreement.returns(replace(point, rails=dict(point.rails, s2=rail))) == returning
    if rail != "VIN":
        assert agreement.returns(replace(point, rails=dict(point.rails, s1_refill=rail))) == returning


def test_stage_efficiency_leaves_out_the_pump():
    print("agreement: the model's efficiency leaves out the control allowance and the pump")
    terms = {"p_out_uw": 1000.0, "p_in_uw": 2000.0, "p_control_uw": 100.0, "p_pump_uw": 150.0}
    assert agreement.stage_efficiency(terms) == pytest.approx(100 * 1000 / 1750)
    assert agreement.stage_efficiency(dict(terms, p_pump_uw=0.0)) == pytest.approx(100 * 1000 / 1900)


def test_bench_wells_follow_the_bootstraps(point, tt_tables):
    print("agreement: the bench's wells count the kit's units in each bootstrap")
    found = agreement.wells(point, tt_tables, 2.4)
    unit = tt_tables.bootstrap.capacitance_f(2.4)
    assert [node for node, *_ in found] == ["R11", "R21", "R13", "R23"]
    assert found[0][3] == pytest.approx(point.bootstraps_pf["s1"] * 1e-12 / unit)
    assert found[2][3] == pytest.approx(point.bootstraps_pf["s3"] * 1e-12 / unit)
    text = agreement.deck("wells", point, "tt", 2.4, 1e-3, 5e-9, 0.0, agreement.Start(*([1.0] * 9)), wells=found)
    assert text.count(" ddnwpsub ") == 4 and "cornerDIO.lib" in text
    held = agreement.deck("wells", point, "tt", 2.4, 1e-3, 5e-9, 0.0, agreement.Start(*([1.0] * 9)), isolated=True,
                          wells=found)
    assert " ddnwpsub " not in held


def test_held_drive_returns_nothing(point, pumped, tt_tables):
    print("agreement: the held runs take the design's rails at their ideal levels, with nothing returned")
    on_vq = agreement.held(point, tt_tables, 2.2, 1e-3)(2.2, 1.0)
    assert all(drive.returned == 0.0 for drive in on_vq.values())
    assert [on_vq[name].rail for name in model.SWITCHES] == ["VQ", "VQ", "VIN", "VDRV"]
    assert on_vq["s2"].vgs_on == pytest.approx(2.2, abs=1e-6) and on_vq["s1"].vgs_on == pytest.approx(2.2, abs=1e-6)
    on_vp = agreement.held(pumped, tt_tables, 2.2, 1e-3)(2.2, 1.0)
    assert all(drive.returned == 0.0 for drive in on_vp.values())
    assert on_vp["s2"].vgs_on == pytest.approx(model.drives(2.2, 1.0)["s2"].vgs_on, abs=1e-6)
    assert on_vp["s1"].vgs_on == pytest.approx(model.drives(2.2, 1.0)["s1"].vgs_on, abs=1e-6)
    assert on_vp["s3"].vgs_on == pytest.approx(2.2, abs=1e-6)


BEGIN = agreement.Start(1.0, 1.1, -0.01, 2.4, 1.05, 3.6, 4.9, 2.4, 3.4)


def test_deck_of_each_kind(point):
    print("agreement: the deck holds the stage, the rails and the start")
    plain = agreement.deck("case", point, "tt", 2.4, 1e-3, 7.3e-9, 80e-15, BEGIN)
    assert ".subckt esk_phase" in plain and "CPLATE1 CB1 0 8e-14" in plain
    assert "SF12 G12 VOUT 0 B gate_off" in plain and "BL2" not in plain
    assert ".ic v(VOUT)=1.0 v(CT1)=1.1 v(CB1)=-0.01 v(CT2)=2.4 v(CB2)=1.05" in plain
    assert ".ic v(R11)=3.6 v(R21)=4.9 v(R13)=2.4 v(R23)=3.4" in plain
    isolated = agreement.deck("case", point, "tt", 2.4, 1e-3, 7.3e-9, 0.0, BEGIN, isolated=True)
    assert "SF12 G12 L2 0 B gate_off" in isolated and "BL2 L2 0 V = v(VOUT)" in isolated
    assert "CPLATE" not in isolated and "v(R11)" not in isolated
    assert "tran $&step_value $&t_stop" in plain and "set num_threads=1" in plain


def test_vq_deck_floats_on_vout(point):
    print("agreement: a VQ deck draws S2's gate and S1's refill from a source on VOUT, and holds it when isolated")
    plain = agreement.deck("case", point, "tt", 2.4, 1e-3, 7.3e-9, 80e-15, BEGIN)
    assert "VVQ VQ VOUT DC {vdd}" in plain
    assert "VQ12 VQ R12 DC 0" in plain and "VQ22 VQ R22 DC 0" in plain
    assert "VQ11 VQ P11 DC 0" in plain and "VQ13 VINB P13 DC 0" in plain
    assert "VQ14 VDRV R14 DC 0" in plain and "VVP" not in plain
    isolated = agreement.deck("case", point, "tt", 2.4, 1e-3, 7.3e-9, 0.0, BEGIN, isolated=True)
    assert "BVQ VQ 0 V = v(VOUT) + {vdd}" in isolated and "VVQ" not in isolated
    assert "BR11 R11S 0 V = v(CT1) + {vdd}" in isolated


def test_vp_deck_takes_ground_referenced_rails(pumped):
    print("agreement: a VP deck draws S2's gate and S1's refill from VP, held against ground")
    plain = agreement.deck("case", pumped, "tt", 2.4, 1e-3, 7.3e-9, 80e-15, BEGIN)
    assert "VVP VP 0 DC {vp}" in plain and "VQ12 VP R12 DC 0" in plain and "VQ11 VP P11 DC 0" in plain
    assert "VVQ" not in plain and "BVQ" not in plain
    isolated = agreement.deck("case", pumped, "tt", 2.4, 1e-3, 7.3e-9, 0.0, BEGIN, isolated=True)
    assert "BR11 R11S 0 V = v(CT1) + {vp} - v(VOUT)" in isolated
    on_vin = replace(pumped, rails={"s2": "VIN", "s1_refill": "VP", "s4": "VIN"})
    text = agreement.deck("case", on_vin, "tt", 2.4, 1e-3, 7.3e-9, 80e-15, BEGIN)
    assert "VQ12 VINB R12 DC 0" in text and "VQ24 VINB R24 DC 0" in text and "VVDRV" not in text


def test_deck_takes_the_sizing_s_bootstraps(point, pumped):
    print("agreement: the bootstraps take the sizing's capacitance")
    plain = agreement.deck("case", point, "tt", 2.4, 1e-3, 7.3e-9, 80e-15, BEGIN)
    assert "CBOOT11 R11 CT1 3e-12" in plain and "CBOOT21 R21 CT2 3e-12" in plain
    assert "CBOOT13 R13 CB1 9e-12" in plain and "CBOOT23 R23 CB2 9e-12" in plain
    larger = replace(pumped, bootstraps_pf={"s1": 4.5, "s3": 2.0, "pump": 10.0})
    text = agreement.deck("case", larger, "tt", 2.4, 1e-3, 7.3e-9, 80e-15, BEGIN)
    assert "CBOOT21 R21 CT2 4.5e-12" in text and "CBOOT23 R23 CB2 2e-12" in text
    wells = agreement.deck("case", point, "tt", 2.4, 1e-3, 7.3e-9, 80e-15, BEGIN,
                           wells=(("R11", 13.06, 11.24, 6.6),))
    assert "XWR11 R11 0 ddnwpsub l=13.06u w=11.24u mf=6.6" in wells and "ddnwpsub" not in plain


def test_wide_gates_follow_the_t_dead_points(point):
    print("agreement: wide gates switch with their narrow ones at t_DEAD and stay at their low side elsewhere")
    split = segmented(point)
    floor = agreement.deck("case", split, "ss_hot", 2.2, 1.5e-3, 0.4e-9, 80e-15, BEGIN, wide_on=True)
    assert "X1 VIN VOUT 0 CT1 CB1 G11 G12 G13 G14 G11W G13W esk_phase" in floor
    assert "X2 VIN VOUT 0 CT2 CB2 G21 G22 G23 G24 G21W G23W esk_phase" in floor
    assert "SN11W G11W R11 A 0 gate_on" in floor and "SF11W G11W CT1 0 A gate_off" in floor
    assert "SN23W G23W R23 B 0 gate_on" in floor and "SF23W G23W CB2 0 B gate_off" in floor
    assert "G12W" not in floor and "RW" not in floor
    timed = agreement.deck("case", split, "tt", 2.4, 1e-3, 7.3e-9, 80e-15, BEGIN)
    assert "RW11 G11W CT1 100" in timed and "RW23 G23W CB2 100" in timed and "SN11W" not in timed
    isolated = agreement.deck("case", split, "tt", 2.4, 1e-3, 7.3e-9, 0.0, BEGIN, isolated=True)
    assert "RW11 G11W L11 100" in isolated
    narrow = agreement.deck("case", point, "ss_hot", 2.2, 1.5e-3, 0.4e-9, 80e-15, BEGIN, wide_on=True)
    assert "G11W" not in narrow and "X1 VIN VOUT 0 CT1 CB1 G11 G12 G13 G14 esk_phase" in narrow


# the open-loop record

def test_bench_drives():
    print("agreement: the open-loop bench's drive choices against its deck")
    plan = model.drives(2.2, 1.0)
    earlier = openloop.bench_drives(0)(2.2, 1.0)
    assert all(drive.vgs_on == pytest.approx(1.2) for drive in earlier.values())
    boosted = openloop.bench_drives(1)(2.2, 1.0)
    assert boosted["s1"].vgs_on == pytest.approx(2.4) and boosted["s4"].vgs_on == pytest.approx(1.2)
    planned = openloop.bench_drives(2)(2.2, 1.0)
    assert planned["s1"].vgs_on == pytest.approx(2.4)
    assert planned["s2"].vgs_on == plan["s2"].vgs_on and planned["s3"].vgs_on == plan["s3"].vgs_on
    assert all(drive.recovered == 0.0 for choice in (0, 1, 2) for drive in openloop.bench_drives(choice)(2.2, 1.0).values())
    with pytest.raises(openloop.RecordError):
        openloop.bench_drives(3)


# Figures of the open-loop record that the model misses by more than 15 %, each a listed miss
RECORD_MISSES = {
    ("tt", 2.2, 0, "reff_dead_ohm"): "every switch at VIN - VOUT drive, near threshold, the model reads 34 % low",
    ("tt", 2.2, 0, "reff_ohm"): "every switch at VIN - VOUT drive, the model reads 45 % low",
    ("ss_cold", 2.2, 0, "reff_dead_ohm"): "every switch at VIN - VOUT drive, the model reads 54 % low",
    ("ss_cold", 2.2, 0, "reff_ohm"): "every switch at VIN - VOUT drive, the model reads 49 % low",
    ("ss_cold", 2.2, 1, "reff_ohm"): "S2 and S3 at VIN - VOUT drive, the model reads 22 % low",
    ("ss_cold", 2.2, 1, "ripple_mv"): "S2 and S3 at VIN - VOUT drive, the model reads 25 % high",
    ("ss_hot", 2.2, 0, "reff_dead_ohm"): "every switch at VIN - VOUT drive, the model reads 49 % low",
    ("ss_hot", 2.2, 0, "reff_ohm"): "every switch at VIN - VOUT drive, the model reads 48 % low",
    ("ss_hot", 2.2, 1, "reff_ohm"): "S2 and S3 at VIN - VOUT drive, the model reads 22 % low",
    ("ss_hot", 2.2, 1, "ripple_mv"): "S2 and S3 at VIN - VOUT drive, the model reads 19 % high",
    ("ff_cold", 2.2, 0, "reff_ohm"): "every switch at VIN - VOUT drive, the model reads 22 % low",
    ("ff_hot", 2.2, 0, "reff_ohm"): "every switch at VIN - VOUT drive, the model reads 25 % low",
}


def record_cases():
    runs = openloop.read_runs(agreement.RECORD)
    cases = []
    for corner, vdd, drive in sorted(runs, key=lambda key: (openloop.CORNERS.index(key[0]), key[1], key[2])):
        for figure, _, _ in openloop.PREDICTED:
            reason = RECORD_MISSES.get((corner, vdd, drive, figure))
            marks = [pytest.mark.xfail(raises=openloop.MissError, strict=True, reason=reason)] if reason else []
            cases.append(pytest.param(corner, vdd, drive, figure, marks=marks,
                                      id=f"{corner}-{vdd}V-drive{drive}-{figure}"))
    return cases


@pytest.fixture(scope="module")
def record_predictions(tmp_path_factory):
    print("agreement: device tables of the record's design point at every corner in a fresh folder")
    point = design.load(agreement.RECORD_DESIGN, target.load())
    runs = openloop.read_runs(agreement.RECORD)
    corner_tables, _, _ = devices.load(point, list(openloop.CORNERS), tmp_path_factory.mktemp("record"), others=False)
    predictions = openloop.predict(point, corner_tables, runs, agreement.RECORD_LOAD, model.read_parasitics(),
                                   model.outlines(point), 1.0)
    return {(found.corner, found.vdd, found.drive, found.figure): found for found in predictions}


@pytest.mark.parametrize("corner, vdd, drive, figure", record_cases())
def test_model_against_open_loop_record(record_predictions, corner, vdd, drive, figure):
    found = record_predictions[(corner, vdd, drive, figure)]
    print(f"agreement: {corner}, VIN {vdd} V, drive {drive}, {figure}: record {found.recorded:.4g}, "
          f"model {found.predicted:.4g}, {found.deviation:+.1%}")
    openloop.compare(figure, found.predicted, found.recorded)


def test_record_design_point_is_the_record_s():
    print("agreement: the record's design point matches the deck that the record names")
    point = design.load(agreement.RECORD_DESIGN, target.load())
    assert all((switch.width_um, switch.fingers) == (120, 6) for switch in point.switches.values())
    assert (point.flying.units, point.flying.side_um, point.output.units) == (2, 65.83, 24)


# the command

def one_point(tmp_path):
    path = tmp_path / "points.toml"
    path.write_text('[[point]]\nname = "design point"\nsizing = "design_point.toml"\ncorner = "tt"\n'
                    'vin = "2.4 V"\nload = "1 mA"\nt_off = "7.3 ns"\n')
    (tmp_path / "design_point.toml").write_text(design.DEFAULT.read_text())
    return path


def test_check_model_command(tmp_path, capsys, monkeypatch):
    print("agreement: check-model on the design point alone, then with a limit of 0.1 %")
    arguments = ["check-model", "--points", str(one_point(tmp_path)), "--compare", str(tmp_path / "compare"),
                 "--tables", str(tmp_path / "tables"), "-j", "2"]
    status = cli.main(arguments)
    output = capsys.readouterr().out
    assert status == 0, output
    assert "ngspice design point at tt: ran in" in output
    assert "check-model: PASS, 2 of 2 comparisons lie within their limits, 0 listed misses" in output
    assert "record: 12 of 120 figures" in output

    # The same runs from the cache miss a limit of 0.1 %
    monkeypatch.setattr(agreement, "TOLERANCE", 0.001)
    status = cli.main(arguments)
    output = capsys.readouterr().out
    assert status == 1, output
    assert "from the cache" in output and "check-model: FAIL" in output
    assert "MISS design point: efficiency" in output


def test_check_model_refuses_a_garbled_run(tmp_path, capsys):
    print("agreement: check-model with every cached result garbled")
    arguments = ["check-model", "--points", str(one_point(tmp_path)), "--compare", str(tmp_path / "compare"),
                 "--tables", str(tmp_path / "tables"), "-j", "2"]
    assert cli.main(arguments) == 0
    capsys.readouterr()
    for result in (tmp_path / "compare").glob("*/figures.txt"):
        result.write_text(result.read_text().replace("q_in_c = ", "q_in_c = x"))
    assert cli.main(arguments) == 2
    assert "not a number" in capsys.readouterr().err


def test_ngspice_past_its_time_fails(tmp_path, point, tt_tables, monkeypatch):
    print("agreement: a run stopped at a time limit of 0.2 s fails")
    begin = agreement.start(point, tt_tables, 2.4, 1e-3, 7.3e-9)
    text = agreement.deck("case", point, "tt", 2.4, 1e-3, 7.3e-9, 80e-15, begin)
    monkeypatch.setattr(agreement, "TIME_LIMIT_S", 0.2)
    with pytest.raises(CompareError, match="stopped by signal"):
        agreement.simulate(text, tmp_path)
    assert not list(tmp_path.glob("*/figures.txt"))


def test_narrow_sizing_gate_charges(tmp_path):
    print("agreement: the narrow sizing's four gate charges at ss_hot against ngspice, each within 15 %")
    sizing = design.load(POINTS.parent / "narrow.toml", target.load())
    assert all(switch.fingers <= 2 for switch in sizing.switches.values())
    path = tmp_path / "points.toml"
    path.write_text(f'[[point]]\nname = "narrow"\nsizing = "{POINTS.parent / "narrow.toml"}"\ncorner = "ss_hot"\n'
                    'vin = "2.4 V"\nload = "1 mA"\nt_off = "4 ns"\ngate_charge = true\n')
    comparisons, stale = agreement.check(path, tmp_path / "compare", 2, tables_build=tmp_path / "tables")
    charges = [comparison for comparison in comparisons if "gate charge" in comparison.what]
    assert [comparison.what[:2] for comparison in charges] == ["S1", "S2", "S3", "S4"]
    assert not any(comparison.missed for comparison in charges)


# the design point with its real drivers

def test_committed_driver_points():
    print("agreement: the committed points with real drivers")
    points = [point for point in agreement.read_points(POINTS) if point.drivers]
    assert [(point.corner, point.vin, point.load) for point in points] == [("tt", 2.4, 1e-3), ("ss_hot", 2.4, 1e-3)]
    assert all(point.sizing.resolve() == design.DEFAULT.resolve() for point in points)


@pytest.mark.parametrize("key", ["returned", "gate_charge"])
def test_driver_point_runs_its_sizing_alone(tmp_path, key):
    print(f"agreement: a point with real drivers and {key} is refused")
    path = edited_points(tmp_path, "drivers", "true")
    text = path.read_text().replace("drivers = true\n", f"drivers = true\n{key} = true\n", 1)
    path.write_text(text)
    with pytest.raises(CompareError, match="runs its sizing alone"):
        agreement.read_points(path)


@pytest.fixture(scope="module")
def committed():
    return design.load(design.DEFAULT, target.load())


@pytest.mark.parametrize("wide_on", [False, True])
def test_driver_bench_follows_the_cell(committed, wide_on):
    print(f"agreement: esk_gdrv instances and inputs of the committed point, wide segments {'on' if wide_on else 'off'}")
    lines, inputs = agreement.driver_bench(committed, wide_on)
    ports = next(line.split()[2:] for line in netlist.render(committed, "esk_gdrv").splitlines()
                 if line.startswith(".subckt"))
    assert [line.split()[0] for line in lines] == ["XD1", "XD2"]
    assert all(len(line.split()) == len(ports) + 2 for line in lines)
    first = dict(zip(ports, lines[0].split()[1:-1]))
    second = dict(zip(ports, lines[1].split()[1:-1]))
    # Each phase's VQ is the other phase's S3 bootstrap
    assert (first["VQ"], second["VQ"]) == ("R23", "R13")
    assert (first["BS1"], first["BS3"], first["CT"], first["CB"]) == ("R11", "R13", "CT1", "CB1")
    by_name = {name: (node, low, high, control) for name, node, low, high, control in inputs}
    assert by_name["I11"] == ("I11", "CT1", "R11", "A") and by_name["I21"] == ("I21", "CT2", "R21", "B")
    # S2 on VQ swings between VOUT and the other phase's bootstrap, in the other state
    assert by_name["I12"] == ("I12", "VOUT", "R23", "B")
    assert by_name["F13"] == ("F13", "CB1", "R13", "B") and by_name["F23"] == ("F23", "CB2", "R23", "A")
    wide = [name for name in by_name if name.endswith("W")]
    expected = sorted(f"I{phase}{name[1]}W" for phase in "12" for name, switch in committed.switches.items()
                      if switch.segmented)
    assert sorted(wide) == expected
    assert all((by_name[name][3] is not None) == wide_on for name in wide)


def test_driver_deck_has_no_ideal_gate_switch(committed, tt_tables):
    print("agreement: the deck with real drivers holds no ideal switch or diode")
    begin = agreement.Start(1.0, 1.0, 0.0, 2.4, 1.4, 3.4, 4.4, 2.4, 3.4)
    text = agreement.deck("drivers", committed, "tt", 2.4, 1e-3, 6e-9, 0.0, begin, drivers=True)
    assert "esk_gdrv" in text and "cornerMOSlv.lib" in text
    assert not any(line.split()[0].upper().startswith(("SN", "SF", "BD")) for line in text.splitlines() if line.strip())
    assert "VVQ" not in text
    plain = agreement.deck("ideal", replace(committed, drivers=None, refills=None, bootstrap_units=None), "tt", 2.4,
                           1e-3, 6e-9, 0.0, begin)
    assert "esk_gdrv" not in plain and "SN11" in plain


@pytest.mark.parametrize("vin_charge, vdrv_charge, refused", [(1e-11, 0.0, False), (1e-11, 2e-12, False),
                                                               (0.0, 2e-12, True), (1e-11, -1e-15, True)])
def test_measured_with_drivers(point, vin_charge, vdrv_charge, refused):
    print(f"agreement: a driver run whose drivers drew {vin_charge:g} C from VIN and {vdrv_charge:g} C from VDRV")
    t_off = 7.3e-9
    values = figures(q_s1_c=0.0, q_s3_c=0.0, q_s2_c=vin_charge, q_s4_c=vdrv_charge,
                     q_s1_first_c=0.0, q_s1_second_c=0.0, q_s3_first_c=0.0, q_s3_second_c=0.0,
                     q_s2_first_c=vin_charge / 2, q_s2_second_c=vin_charge / 2,
                     q_s4_first_c=vdrv_charge / 2, q_s4_second_c=vdrv_charge / 2)
    # Hold the bootstraps still, as a settled run does
    for pairs in agreement.BOOTSTRAPS.values():
        for top, _ in pairs:
            values[f"boot_{top}_end_v"] = values[f"boot_{top}_from_v"]
    if refused:
        with pytest.raises(CompareError, match="the drivers drew"):
            agreement.measured(values, point, 2.4, 1e-3, t_off, "drivers", drivers=True)
        return
    found = agreement.measured(values, point, 2.4, 1e-3, t_off, "drivers", drivers=True)
    window = 10 * 2 * (3e-9 + t_off)
    drawn = 9.57265e-11 + vin_charge + vdrv_charge
    assert found["efficiency_pct"] == pytest.approx(100 * 1.0036e-3 / (2.4 * drawn / window))
    assert not any(name.startswith("q_s") for name in found)
