"""Phase bench against the hand calculation"""

import math
import re

import pytest

from eskerpump import design, netlist, target
from eskerpump.openloop import (
    CORNERS,
    DRIVES,
    MissError,
    RecordError,
    collect,
    compare,
    hand_reff_dead_ohm,
    read_runs,
    scaled_reff_ohm,
)
from conftest import CASES, REPOSITORY

RECORD = CASES / "phase" / "extracted.csv"
EARLIER = CASES / "phase" / "earlier_extracted.csv"
# The first hand-set design point, whose figures these tests hold
HAND = CASES / "designs" / "hand.toml"


@pytest.fixture(scope="module")
def point():
    return design.load(HAND, target.load())


@pytest.fixture(scope="module")
def runs():
    return read_runs(RECORD)


# Mark a listed miss as a strict expected failure
def case(vdd, drive, miss=None):
    marks = [pytest.mark.xfail(raises=MissError, strict=True, reason=miss)] if miss else []
    return pytest.param(vdd, drive, marks=marks, id=f"tt-{vdd}V-drive{drive}")


REFF_DEAD_CASES = [
    case(2.2, 2),
    case(2.6, 2),
    case(2.2, 1, miss="S2 and S3 at VIN - VOUT drive do not settle the flying capacitors within t_ON"),
    case(2.6, 1),
    case(2.2, 0, miss="every switch at VIN - VOUT drive leaves the slow-switching limit"),
    case(2.6, 0),
]

REFF_CASES = [
    case(2.2, 2),
    case(2.6, 2),
    case(2.2, 1),
    case(2.6, 1),
    case(2.2, 0, miss="outside the slow-switching limit R_eff does not scale with t_ON + t_OFF"),
    case(2.6, 0),
]


@pytest.mark.parametrize("vdd, drive", REFF_DEAD_CASES)
def test_reff_dead_against_hand(point, runs, vdd, drive):
    measured = runs[("tt", vdd, drive)]["reff_dead_ohm"]
    predicted = hand_reff_dead_ohm(point)
    print(f"phase: tt {vdd} V drive {drive}: reff_dead {measured:.4g} ohm, hand {predicted:.4g} ohm")
    compare("reff_dead_ohm", measured, predicted)


@pytest.mark.parametrize("vdd, drive", REFF_CASES)
def test_reff_against_scaled_reff_dead(point, runs, vdd, drive):
    run = runs[("tt", vdd, drive)]
    predicted = scaled_reff_ohm(run["reff_dead_ohm"], point, point.t_on_ns)
    print(f"phase: tt {vdd} V drive {drive}: reff {run['reff_ohm']:.4g} ohm, scaled {predicted:.4g} ohm")
    compare("reff_ohm", run["reff_ohm"], predicted)


EARLIER_CASES = [
    pytest.param(
        0,
        2.2,
        marks=pytest.mark.xfail(
            raises=MissError,
            strict=True,
            reason="near threshold 20 um fingers conduct about a tenth less than 5 um fingers, "
            "and outside the slow limit R_eff follows the switches",
        ),
        id="0-2.2",
    ),
    pytest.param(0, 2.6, id="0-2.6"),
    pytest.param(1, 2.2, id="1-2.2"),
    pytest.param(1, 2.6, id="1-2.6"),
]


@pytest.mark.parametrize("drive, vdd", EARLIER_CASES)
def test_earlier_drives_against_earlier_record(runs, vdd, drive):
    earlier = read_runs(EARLIER)[("tt", vdd, drive)]
    now = runs[("tt", vdd, drive)]
    for figure in ("reff_dead_ohm", "reff_ohm"):
        print(f"phase: tt {vdd} V drive {drive}: {figure} {now[figure]:.4g} now, {earlier[figure]:.4g} before")
        compare(figure, now[figure], earlier[figure])


def test_hand_calculation_of_design_point(point):
    print(f"phase: flying {2 * point.flying.capacitance_pf:.2f} pF in all, t_ON {point.t_on_ns} ns")
    assert 2 * point.flying.capacitance_pf == pytest.approx(26.0, rel=1e-3)
    assert hand_reff_dead_ohm(point) == pytest.approx(3.4e-9 / (2 * 26.0e-12), rel=1e-3)
    assert scaled_reff_ohm(hand_reff_dead_ohm(point), point, point.t_on_ns) == pytest.approx(
        6e-9 / (2 * 26.0e-12), rel=1e-3
    )


def test_record_holds_every_run():
    print(f"phase: {RECORD.name} holds five corners, two VIN and three drive choices")
    expected = {(corner, vdd, drive) for corner in CORNERS for vdd in (2.2, 2.6) for drive in DRIVES}
    assert set(read_runs(RECORD)) == expected


def test_earlier_record_reads_as_drives_zero_and_one():
    print(f"phase: {EARLIER.name} keyed by drive 0 and 1, with reff_dead_ohm")
    earlier = read_runs(EARLIER)
    assert {key[2] for key in earlier} == {0, 1}
    assert earlier[("tt", 2.2, 1)]["reff_dead_ohm"] == 78.2719
    assert "cb_min_v" not in earlier[("tt", 2.2, 1)]


@pytest.mark.parametrize(
    "measured, passes",
    [(114.9, True), (115.1, False), (85.1, True), (84.9, False)],
    ids=["inside-above", "past-above", "inside-below", "past-below"],
)
def test_compare_limits(measured, passes):
    print(f"compare: measured {measured} against 100 at 15 %")
    if passes:
        assert compare("figure", measured, 100.0) == pytest.approx(measured / 100 - 1)
    else:
        with pytest.raises(MissError, match=r"figure: measured .* is outside 15%"):
            compare("figure", measured, 100.0)


@pytest.mark.parametrize("measured, predicted", [(math.nan, 100.0), (100.0, 0.0), (math.inf, 100.0)])
def test_compare_refuses_unreadable_figures(measured, predicted):
    print(f"compare: measured {measured} against {predicted}")
    with pytest.raises(MissError, match="cannot compare"):
        compare("figure", measured, predicted)


@pytest.mark.parametrize(
    "name, message",
    [
        ("absent.csv", "the file is missing"),
        ("missing_column.csv", "missing column reff_ohm"),
        ("earlier_missing_column.csv", "missing column reff_ohm"),
        ("garbled_number.csv", r"line 4: ripple_mv reads '12\.3x', not a number"),
        ("short_row.csv", "line 4: 10 cells under a header of 11"),
        ("drive_three.csv", "line 4: drive reads '3', not one of 0, 1 and 2"),
        ("no_command.csv", "first line must be a comment naming the command"),
        ("duplicate_run.csv", "a second run at"),
        ("no_runs.csv", "no runs below the header"),
    ],
)
def test_read_runs_refuses_bad_records(name, message):
    print(f"read_runs: {name}")
    with pytest.raises(RecordError, match=message):
        read_runs(CASES / "phase" / name)


RUN_DECK = """* run at tt, {vdd} V, 27 C
.param vdd={vdd}
.param iload=1.5m
.param off_ratio={ratio}
.param drive={drive}
"""
RUN_LOG = """reff_dead_ohm = 70.1
vout_v = 1.15
ripple_mv = 10.2
cb_min_v = -0.7
ct_max_v = 3.4
reff_ohm = 130.4
vout_long_v = 1.10
ripple_long_mv = 25.0
vout_long_min_v = 1.08
"""


def make_run(root, corner="tt", vdd=2.2, ratio=1, drive=2.0, log=RUN_LOG):
    folder = root / "spec" / "phase" / f"{corner}_drive_{drive}_iload_1.5m_off_ratio_{ratio}_vdd_{vdd}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(RUN_DECK.format(corner=corner, vdd=vdd, ratio=ratio, drive=drive))
    (folder / "run.log").write_text(log)
    return folder


def test_collect_orders_runs_and_reads_back(tmp_path):
    print("collect: three runs written out of order")
    make_run(tmp_path, corner="tt", vdd=2.2, drive=1.0)
    make_run(tmp_path, corner="ss_cold", vdd=2.6, drive=0.0)
    make_run(tmp_path, corner="tt", vdd=2.2, drive=2.0)
    text = collect(tmp_path, "signoff sim example")
    lines = text.splitlines()
    assert lines[0] == "# signoff sim example"
    assert [line.split(",")[:3] for line in lines[2:]] == [["tt", "2.2", "2"], ["tt", "2.2", "1"], ["ss_cold", "2.6", "0"]]
    record = tmp_path / "record.csv"
    record.write_text(text)
    assert read_runs(record)[("ss_cold", 2.6, 0)]["reff_ohm"] == 130.4
    assert read_runs(record)[("tt", 2.2, 2)]["cb_min_v"] == -0.7


@pytest.mark.parametrize(
    "change, message",
    [
        ({"log": RUN_LOG.replace("ripple_mv = 10.2\n", "")}, "prints no ripple_mv"),
        ({"log": RUN_LOG.replace("cb_min_v = -0.7\n", "")}, "prints no cb_min_v"),
        ({"log": RUN_LOG + "vout_v = 1.2\n"}, "vout_v is printed twice"),
        ({"ratio": 2.67}, "off_ratio 2.67 is not 1"),
        ({"log": RUN_LOG + "tran simulation(s) aborted\n"}, "ngspice failed: tran simulation"),
        ({"log": "Error: incomplete or empty netlist\n" + RUN_LOG}, "ngspice failed: Error"),
    ],
)
def test_collect_refuses_bad_runs(tmp_path, change, message):
    print(f"collect: {message}")
    make_run(tmp_path, **change)
    with pytest.raises(RecordError, match=message):
        collect(tmp_path, "signoff sim example")


def test_collect_refuses_unknown_corner(tmp_path):
    make_run(tmp_path, corner="nominal")
    with pytest.raises(RecordError, match="begins with no corner"):
        collect(tmp_path, "signoff sim example")


def test_collect_refuses_empty_folder(tmp_path):
    with pytest.raises(RecordError, match="no runs of bench phase"):
        collect(tmp_path, "signoff sim example")


def bench_text():
    return (REPOSITORY / "benches" / "phase.sp").read_text()


def bench_parameters():
    text = bench_text()
    values = dict(re.findall(r"^\.param (\w+) = ([\d.]+[pnu]?)\s*$", text, re.M))
    output = re.search(r"^XCOUT VOUT 0 cap_cmim w=([\d.]+)u l=([\d.]+)u m=(\d+)\s*$", text, re.M)
    assert output, "the bench has no XCOUT cap_cmim line"
    return values, output.groups()


def test_bench_holds_the_design_point(point):
    values, (width, length, units) = bench_parameters()
    scale = {"p": 1e-3, "n": 1.0, "u": 1e3}
    print(f"phase bench: {values}, Cout {units} x {width} um x {length} um")
    assert float(values["t_on"][:-1]) * scale[values["t_on"][-1]] == pytest.approx(point.t_on_ns)
    assert float(values["t_dead"][:-1]) * scale[values["t_dead"][-1]] == pytest.approx(point.t_dead_ns)
    assert float(values["cf_total"][:-1]) == pytest.approx(2 * point.flying.capacitance_pf_requested)
    assert float(width) == float(length) == point.output.side_um
    assert int(units) == point.output.units


def test_bench_leaves_the_step_to_ngspice():
    text = bench_text()
    lines = re.findall(r"^tran .*$", text, re.M)
    print(f"phase bench: {lines}")
    assert lines and all(line == "tran $&step_value $&t_stop" for line in lines)
    assert re.search(r"^\.csparam step_value = \{t_on/10\}$", text, re.M)


def phase_ports(point):
    return netlist.render(point, "esk_phase").splitlines()[1].split()[2:]


def short_instances(text, ports):
    """Each esk_phase instance of a deck whose nodes do not match the cell's ports, with its node count."""
    instances = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and fields[-1] == "esk_phase":
            instances[fields[0]] = len(fields) - 2
    assert instances, "the deck has no esk_phase instance"
    return {name: count for name, count in instances.items() if count != len(ports)}


def test_bench_connects_every_port_of_the_phase(default_target):
    point = design.load(design.DEFAULT, default_target)
    ports = phase_ports(point)
    print(f"phase bench: esk_phase of {point.path.name} has {len(ports)} ports")
    assert short_instances(bench_text(), ports) == {}


def test_port_check_finds_the_missing_wide_gates(default_target):
    segmented = design.load(CASES / "designs" / "segmented.toml", default_target)
    ports = phase_ports(segmented)
    four = "X1 VIN VOUT 0 CT1 CB1 G11 G12 G13 G14 esk_phase\n"
    eight = "X1 VIN VOUT 0 CT1 CB1 G11 G12 G13 G14 G11 G12 G13 G14 esk_phase\n"
    print(f"phase bench: a four-gate X line against the {len(ports)} ports of segmented.toml")
    assert short_instances(four, ports) == {"X1": 9}
    assert short_instances(eight, ports) == {}
    with pytest.raises(AssertionError, match="no esk_phase instance"):
        short_instances("X1 VIN VOUT 0 CT1 CB1 G11 G12 G13 G14 esk_sw\n", ports)
