"""Gate-drive bench against the model"""

import re
from dataclasses import replace
from itertools import product

import pytest

from eskerpump import design, devices, drive_bench, model, netlist, target
from eskerpump.drive_bench import POINTS, TOLERANCES, Start
from eskerpump.model import ModelError
from eskerpump.target import read_toml
from conftest import REPOSITORY

CONFIGURATION = REPOSITORY / "signoff" / "eskerpump.toml"


@pytest.fixture(scope="module")
def point():
    return design.load(design.DEFAULT, target.load())


@pytest.fixture(scope="module")
def starts(point):
    print(f"gdrv bench: device tables at {drive_bench.CORNER} from the shared cache")
    tables, ran, count = devices.load(point, [drive_bench.CORNER], devices.BUILD, workers=2)
    print(f"gdrv bench: {ran} of {count} sweeps run")
    return drive_bench.starts(point, tables, target.load().vout_v)


def deck_text():
    return drive_bench.DECK.read_text()


def start(**changes):
    values = dict(t_off_s=5e-9, wide=False, vout_v=1.0, series_v=1.05, parallel_v=1.35, droop_s1_v=0.3,
                  droop_s3_v=0.1)
    values.update(changes)
    return Start(**values)


# the deck against the model

def test_deck_holds_the_loop_solution(starts):
    deck = drive_bench.held(deck_text())
    for name, found in starts.items():
        print(f"gdrv bench: {name} model {found.parameters()}")
        print(f"gdrv bench: {name} deck  {deck[name]}")
    assert drive_bench.mismatches(deck, starts) == []


def test_model_puts_the_floor_on_the_wide_segments(starts):
    print(f"gdrv bench: t_OFF {[round(found.t_off_s * 1e9, 3) for found in starts.values()]} ns")
    assert starts["low"].wide and starts["low"].t_off_s == pytest.approx(0.47e-9)
    assert not starts["high"].wide and not starts["middle"].wide


def test_deck_holds_the_design_timing(point):
    numbers = drive_bench.deck_numbers(deck_text())
    print(f"gdrv bench: t_ON {numbers['t_on']}, t_DEAD {numbers['t_dead']}")
    assert numbers["t_on"] == pytest.approx(point.t_on_ns * 1e-9)
    assert numbers["t_dead"] == pytest.approx(point.t_dead_ns * 1e-9)


def test_deck_holds_the_output_capacitor(point):
    found = re.search(r"^XCOUT VOUT 0 cap_cmim w=([\d.]+)u l=([\d.]+)u m=(\d+)\s*$", deck_text(), re.M)
    print(f"gdrv bench: Cout {found and found.groups()}, design {point.output}")
    assert found
    assert float(found.group(1)) == float(found.group(2)) == point.output.side_um
    assert int(found.group(3)) == point.output.units


def test_initial_conditions_follow_the_steady_state():
    lines = re.findall(r"^\.ic .*$", deck_text(), re.M)
    print("gdrv bench: " + "\ngdrv bench: ".join(lines))
    assert lines == [
        ".ic v(VOUT)={vout_start} v(CT1)={series} v(CB1)=0 v(CT2)={vdd} v(CB2)={vdd - parallel}",
        ".ic v(BS1_1)={series + vdd - droop_s3} v(BS3_1)={vdd}",
        ".ic v(BS1_2)={2*vdd - droop_s3 - droop_s1} v(BS3_2)={2*vdd - parallel - droop_s3}",
    ]


@pytest.mark.parametrize("cell", ["esk_phase", "esk_gdrv"])
def test_instances_connect_every_port(point, cell):
    ports = netlist.render(point, cell).splitlines()[1].split()[2:]
    text = re.sub(r"\n\+", " ", deck_text())
    counts = {fields[0]: len(fields) - 2 for fields in (line.split() for line in text.splitlines())
              if fields and fields[0].startswith("X") and fields[-1] == cell}
    print(f"gdrv bench: {cell} has {len(ports)} ports, instances {counts}")
    assert len(counts) == 2
    assert set(counts.values()) == {len(ports)}


# comparison with the model

@pytest.mark.parametrize("key", list(TOLERANCES))
@pytest.mark.parametrize("step, flagged", [(1.05, True), (0.95, False)])
def test_mismatch_just_past_each_tolerance(key, step, flagged):
    model_starts = {"low": start()}
    deck = {"low": dict(start().parameters())}
    offset = TOLERANCES[key] * step if TOLERANCES[key] else (1.0 if flagged else 0.0)
    for sign in (1, -1):
        deck["low"][key] = start().parameters()[key] + sign * offset
        found = drive_bench.mismatches(deck, model_starts)
        print(f"gdrv bench: {key} off by {sign * offset:g}: {found}")
        assert bool(found) == flagged


def test_mismatch_names_the_point_and_value():
    model_starts = {"high": start(), "low": start(vout_v=0.99)}
    deck = {"high": start().parameters(), "low": start().parameters()}
    found = drive_bench.mismatches(deck, model_starts)
    print(f"gdrv bench: {found}")
    assert found == ["vout_low: deck 1, model 0.99"]


def test_mismatch_of_a_missing_point_fails():
    with pytest.raises(ModelError, match="no point middle"):
        drive_bench.mismatches({"low": start().parameters()}, {"low": start(), "middle": start()})


def test_mismatch_of_a_garbled_value():
    deck = {"low": dict(start().parameters(), vout=float("nan"))}
    print("gdrv bench: a deck value of nan")
    assert drive_bench.mismatches(deck, {"low": start()}) == ["vout_low: deck nan, model 1"]


# reading the deck

def test_read_numbers_with_scales():
    text = ".param a = 3.96n\n.param b = 50p\n.param c = 1\n.param d = {a + b}\n.param e = -0.2m\n"
    found = drive_bench.deck_numbers(text)
    print(f"gdrv bench: {found}")
    assert found == pytest.approx({"a": 3.96e-9, "b": 50e-12, "c": 1.0, "e": -0.2e-3})


@pytest.mark.parametrize("text, message", [
    (".param a = 3.96x\n", "neither a number"),
    (".param a = \n", "neither a number"),
    (".param a = 1\n.param a = 2\n", "given twice"),
])
def test_read_refuses_garbled_numbers(text, message):
    print(f"gdrv bench: {text!r}")
    with pytest.raises(ModelError, match=message):
        drive_bench.deck_numbers(text)


@pytest.mark.parametrize("missing", ["t_off_middle", "wide_low", "droop_s3_high"])
def test_held_refuses_a_missing_number(missing):
    text = re.sub(rf"^\.param {missing} = .*\n", "", deck_text(), flags=re.M)
    print(f"gdrv bench: the deck without {missing}")
    with pytest.raises(ModelError, match=f"no .param {missing}"):
        drive_bench.held(text)


def test_deck_lines_read_back():
    found = {name: start(vout_v=0.9 + index / 100) for index, name in enumerate(POINTS)}
    text = "\n".join(drive_bench.deck_lines(found)) + "\n"
    print(text)
    assert drive_bench.mismatches(drive_bench.held(text), found) == []


@pytest.mark.parametrize("name", ["t_off_s", "series_v", "droop_s3_v"])
def test_start_refuses_a_value_that_is_no_number(name):
    print(f"gdrv bench: a start with {name} nan")
    with pytest.raises(ModelError, match=f"{name} nan"):
        drive_bench.checked(start(**{name: float("nan")}), "case")


def test_start_passes_numbers():
    assert drive_bench.checked(start(), "case") == start()


# the model's flying capacitors

def test_flying_voltages_in_the_slow_limit():
    vin, load, t_on, t_off, flying, c_out = 2.4, 1e-3, 4e-9, 2e-9, 16e-12, 230e-12
    output = model.steady_state(vin, load, t_on, t_off, 0.1, 0.1, flying, c_out)
    print(f"gdrv bench: end of t_ON {output.end_on:.6f} V, series {output.series:.6f} V, "
          f"parallel {output.parallel:.6f} V")
    # Allow the drop of half the load across a 0.1 ohm switch
    assert output.series == pytest.approx(output.end_on, abs=1e-4)
    assert output.parallel == pytest.approx(vin - output.end_on, abs=1e-4)


# rows of the sign-off

def rows():
    data = read_toml(CONFIGURATION, ModelError, "sign-off configuration")
    return [row for row in data["spec"] if str(row.get("figure", "")).startswith("gdrv.")]


def test_rows_run_at_every_point():
    points = set()
    for row in rows():
        at = row["at"]
        vdds = at["vdd"] if isinstance(at["vdd"], list) else [at["vdd"]]
        points |= {(row["figure"], vdd, model.spice_number(at["iload"], row["name"])) for vdd in vdds}
        assert row["stretch"] is True
    figures = {row["figure"] for row in rows()}
    expected = {(figure, vin, load) for figure, (vin, load) in product(figures, POINTS.values())}
    print(f"gdrv bench: {len(rows())} rows of {len(figures)} figures")
    assert points == expected


def test_skew_rows_hold_t_dead(point):
    limits = {row["name"]: row["max"] for row in rows() if row["figure"].startswith("gdrv.skew_")}
    print(f"gdrv bench: {limits} against t_DEAD {point.t_dead_ns} ns")
    assert len(limits) == 4
    assert set(limits.values()) == {point.t_dead_ns}


def test_rows_read_printed_figures():
    printed = set(re.findall(r'^\s*echo "(\w+) = ', deck_text(), re.M))
    chains = {f"s{k}{segment}" for k in range(1, 5) for segment in ("", "w")}
    printed |= {name.replace("{$chain}", chain) for name in list(printed) if "{$chain}" in name for chain in chains}
    named = {row["figure"].split(".", 1)[1] for row in rows()}
    print(f"gdrv bench: rows read {sorted(named)}")
    assert named <= printed
