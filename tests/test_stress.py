"""Device stress check tests"""

import shutil

import numpy as np
import pytest

from conftest import CASES
from eskerpump import cli, devices, ngspice, stress

STRESS = CASES / "stress"
LIBRARIES = ["cornerMOShv.lib", "cornerMOSlv.lib", "cornerCAP.lib"]
HV_LIMIT = stress.RATINGS["hv"]
LV_LIMIT = stress.RATINGS["lv"]


def simulate(folder, body, control="tran 10p 10n\nwrite waves.raw", title="* stress case"):
    """Run a deck body with the kit's models at tt, and return the raw file and the deck."""
    deck = "\n".join([title] + devices.header(devices.corner("tt"), LIBRARIES) + [
        body, ".control", "set num_threads=1", control, ".endc", ".end"]) + "\n"
    run = ngspice.run(folder, deck, devices.spiceinit(), 60, stress.StressError)
    assert ngspice.failure(run.output) is None, run.output
    return folder / "waves.raw", folder / "deck.sp"


def ramp(peak, at="5n"):
    return f"PWL(0 0 {at} {peak:g} 10n 0)"


def sources(levels):
    return "\n".join(f"V{node.upper()} {node} 0 {ramp(level) if level else 0}" for node, level in levels.items())


# Terminal levels that put one pair at volts and keep the others inside their rating
def levels(model, pair, volts):
    _, sign = stress.MOS[model]
    chosen = {
        "VGS": {"d": volts / 3, "g": volts, "s": 0, "b": 0},
        "VGD": {"d": 0, "g": volts, "s": volts / 3, "b": 0},
        "VDS": {"d": volts, "g": volts / 2, "s": 0, "b": 0},
        "VGB": {"d": 0, "g": 0, "s": 0, "b": -volts},
    }[pair]
    return {node: sign * level for node, level in chosen.items()}


RATING_CASES = [
    (model, pair, limit + offset)
    for model, limit in (("sg13_hv_nmos", HV_LIMIT), ("sg13_lv_pmos", LV_LIMIT))
    for pair in stress.JUDGED
    for offset in (-0.01, 0.01)
]


@pytest.mark.parametrize("model, pair, volts", RATING_CASES)
def test_rating_edge(tmp_path, model, pair, volts):
    limit = stress.RATINGS[stress.MOS[model][0]]
    past = volts > limit
    print(f"stress: {model} with {pair} at {volts:.2f} V against {limit} V should {'fail' if past else 'pass'}")
    body = sources(levels(model, pair, volts)) + f"\nXM1 d g s b {model} w=1u l={0.45 if 'hv' in model else 0.13}u ng=1"
    waves, deck = simulate(tmp_path / "run", body)
    result = stress.check(waves, deck)
    finding = result.findings[0]
    margins = finding.margins()
    print(f"stress: margins {', '.join(f'{name} {value:.4f}' for name, value in margins.items())}")
    assert margins[pair] == pytest.approx(limit - volts, abs=1e-3)
    assert [name for name, value in margins.items() if value < 0] == ([pair] if past else [])
    judged = finding.off_peak if pair == "VGB" else finding.peaks[pair]
    assert judged.seconds == pytest.approx(5e-9, abs=1e-12)
    assert cli.main(["stress", str(waves), str(deck)]) == (1 if past else 0)


@pytest.mark.parametrize("ct_rest, gate_rest, passes", [(1.0, 1.0, True), (2.95, 3.35, False)])
def test_bootstrapped_switch(tmp_path, ct_rest, gate_rest, passes):
    print(f"stress: bootstrapped switch resting off at CT {ct_rest} V, gate {gate_rest} V, "
          f"should {'pass' if passes else 'fail'}")
    body = f".param ct_rest={ct_rest} gate_rest={gate_rest}\n" + (STRESS / "bootstrap.sp").read_text()
    waves, deck = simulate(tmp_path / "run", body, control="tran 10p 14n\nwrite waves.raw")
    finding = stress.check(waves, deck).findings[0]
    print(f"stress: VGB {finding.peaks['VGB'].volts:.3f} V in all, {finding.off_peak.volts:.3f} V while off")
    assert finding.peaks["VGB"].volts == pytest.approx(5.2, abs=1e-3)
    assert finding.peaks["VGS"].volts == pytest.approx(2.6, abs=1e-3)
    if passes:
        assert finding.off_peak.volts < stress.THRESHOLDS["sg13_hv_nmos"] + 1.0 + 0.05
        assert min(finding.margins().values()) > 0
    else:
        assert finding.off_peak.volts == pytest.approx(gate_rest, abs=1e-3)
        assert [pair for pair, margin in finding.margins().items() if margin < 0] == ["VGB"]


@pytest.mark.parametrize("first_larger", [True, False])
def test_worst_of_two_devices(tmp_path, first_larger):
    peaks = (3.2, 3.0) if first_larger else (3.0, 3.2)
    print(f"stress: VDS peaks {peaks[0]} V at 3 ns on m1 and {peaks[1]} V at 7 ns on m2")
    body = "\n".join([
        f"VD1 d1 0 {ramp(peaks[0], '3n')}",
        f"VG1 g1 0 {ramp(peaks[0] / 2, '3n')}",
        f"VD2 d2 0 {ramp(peaks[1], '7n')}",
        f"VG2 g2 0 {ramp(peaks[1] / 2, '7n')}",
        "XM1 d1 g1 0 0 sg13_hv_nmos w=1u l=0.45u ng=1",
        "XM2 d2 g2 0 0 sg13_hv_nmos w=1u l=0.45u ng=1",
    ])
    waves, deck = simulate(tmp_path / "run", body)
    finding, pair, margin = stress.worst(stress.check(waves, deck).findings)
    print(f"stress: worst {finding.transistor.name} {pair}, margin {margin:.4f} V")
    assert finding.transistor.name == ("xm1" if first_larger else "xm2")
    assert pair == "VDS" and margin == pytest.approx(HV_LIMIT - 3.2, abs=1e-3)
    assert finding.peaks["VDS"].seconds == pytest.approx(3e-9 if first_larger else 7e-9, abs=1e-12)


@pytest.mark.parametrize("second_larger", [True, False])
def test_worst_of_two_runs(tmp_path, second_larger):
    print(f"stress: two transient runs in one file, the {'second' if second_larger else 'first'} with the larger VGS")
    body = ".param peak = 2.0\nVG g 0 PWL(0 0 5n {peak} 10n 0)\nXM1 0 g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1"
    first, second = (1.2, 1.4) if second_larger else (1.4, 1.2)
    control = "\n".join([f"alterparam peak = {first}", "reset", "tran 10p 10n", "write waves.raw",
                         f"alterparam peak = {second}", "reset", "tran 10p 10n", "set appendwrite", "write waves.raw"])
    waves, deck = simulate(tmp_path / "run", body, control=control)
    assert len(stress.read_waves(waves)) == 2
    peak = stress.check(waves, deck).findings[0].peaks["VGS"]
    print(f"stress: VGS {peak.volts:.3f} V in run {peak.plot} at {peak.seconds * 1e9:.3f} ns")
    assert peak.volts == pytest.approx(1.4, abs=1e-3)
    assert peak.plot == (2 if second_larger else 1)


@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    folder = tmp_path_factory.mktemp("divider")
    print("stress: divider deck in binary and ascii")
    control = "tran 10p 10n\nwrite waves.raw\nset filetype=ascii\nwrite ascii.raw"
    return simulate(folder / "run", (STRESS / "divider.sp").read_text(), control=control)


def test_hand_calculation(divider, capsys):
    waves, deck = divider
    print("stress: VGS peaks at 3.0 V x 2k / 3k = 2.000 V at 7 ns, so the margin is 1.300 V")
    result = stress.check(waves, deck)
    finding = result.findings[0]
    assert finding.transistor.name == "x1.xm1"
    assert finding.transistor.nodes == {"d": "drain", "g": "x1.gate", "s": "0", "b": "0"}
    assert finding.peaks["VGS"].volts == pytest.approx(2.0, abs=2e-3)
    assert finding.peaks["VGS"].seconds == pytest.approx(7e-9, abs=1e-12)
    assert cli.main(["stress", str(waves), str(deck)]) == 0
    output = capsys.readouterr().out
    figure = [line for line in output.splitlines() if line.startswith("stress_margin_v = ")]
    assert len(figure) == 1 and float(figure[0].split()[-1]) == pytest.approx(1.3, abs=2e-3)
    print(output)


def test_ascii_reads_as_binary(divider):
    waves, deck = divider
    print("stress: the ascii raw file gives the binary one's figures")
    binary = stress.read_waves(waves)[0]
    text = stress.read_waves(waves.parent / "ascii.raw")[0]
    assert binary.names == text.names
    assert np.allclose(binary.values, text.values, rtol=1e-12, atol=0)


def test_others_not_judged(divider):
    waves, deck = divider
    print("stress: the MIM capacitor is listed and the resistors and sources are counted, none judged")
    result = stress.check(waves, deck)
    kinds = {other.name: other.kind for other in result.others}
    assert kinds["x1.xc1"] == "cap_cmim"
    assert sorted(kind for kind in kinds.values()) == sorted(
        ["voltage source", "voltage source", "resistor", "resistor", "cap_cmim"])
    rows = [line.split() for line in stress.table(result.findings, result.others, 1).splitlines()]
    assert ["2", "in", "all", "resistor", "not", "judged"] in rows


@pytest.mark.parametrize("case", ["missing", "empty", "text", "truncated", "not a number"])
def test_bad_waveform_file_fails(divider, tmp_path, case):
    waves, deck = divider
    print(f"stress: a {case} waveform file fails")
    bad = tmp_path / "bad.raw"
    if case == "empty":
        bad.write_bytes(b"")
    elif case == "text":
        bad.write_text("these are not waveforms\n")
    elif case == "truncated":
        data = waves.read_bytes()
        bad.write_bytes(data[:len(data) - 100])
    elif case == "not a number":
        header, values = (waves.parent / "ascii.raw").read_text().split("Values:", 1)
        bad.write_text(header + "Values:" + values.replace("e-", "x-", 1))
    with pytest.raises(stress.StressError):
        stress.check(bad, deck)
    assert cli.main(["stress", str(bad), str(deck)]) == 2


@pytest.mark.parametrize("line", [
    "XM2 drain x1.gate 0 0 nokit_nmos w=1u l=1u",
    "XM2 drain top 0 0 sg13_hv_svaricap w=1u l=1u",
    "M2 drain top 0 0 level1nmos w=1u l=1u",
])
def test_unknown_device_fails(divider, tmp_path, line):
    waves, deck = divider
    print(f"stress: {line.split()[5]} fails as an unknown device model")
    edited = tmp_path / "deck.sp"
    edited.write_text(deck.read_text().replace("X1 top drain stage", f"X1 top drain stage\n{line}"))
    with pytest.raises(stress.StressError, match="unknown device model|no rating"):
        stress.check(waves, edited)
    assert cli.main(["stress", str(waves), str(edited)]) == 2


def test_unsaved_node_fails(tmp_path):
    print("stress: a device node that the run did not save fails")
    body = "VG g 0 1.0\nVD d 0 0.5\nXM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1\n.save v(g)"
    waves, deck = simulate(tmp_path / "run", body)
    with pytest.raises(stress.StressError, match="no saved waveform of node d"):
        stress.check(waves, deck)


def test_dc_plot_fails(tmp_path):
    print("stress: a run that is not transient fails")
    body = "VG g 0 1.0\nXM1 0 g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1"
    waves, deck = simulate(tmp_path / "run", body, control="dc vg 0 1 0.5\nwrite waves.raw")
    with pytest.raises(stress.StressError, match="not a transient run"):
        stress.check(waves, deck)


def test_soa_values_from_kit():
    print("stress: the kit's model cards give hv 3.0 V and 1.6 V, lv 1.6 V")
    values, sources = stress.soa_values()
    hv = {"VGS": 3.0, "VGD": 3.0, "VGB": 3.0, "VDS": 3.0, "VDB": 1.6, "VSB": 1.6}
    lv = {pair: 1.6 for pair in stress.PAIRS}
    assert values == {"sg13_hv_nmos": hv, "sg13_hv_pmos": hv, "sg13_lv_nmos": lv, "sg13_lv_pmos": lv}
    assert sources["sg13_hv_nmos"].name == "sg13g2_moshv_parm.lib"
    assert sources["sg13_lv_pmos"].name == "sg13g2_moslv_parm.lib"


def test_missing_kit_fails(divider, tmp_path, monkeypatch):
    waves, deck = divider
    print("stress: without the kit's model cards the command fails")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(stress.StressError, match="no ngspice models"):
        stress.check(waves, deck)
    assert cli.main(["stress", str(waves), str(deck)]) == 2


def test_kit_without_soa_values_fails(tmp_path, monkeypatch):
    print("stress: model cards without the SOA values fail")
    models = tmp_path / "kit" / devices.KIT / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    source = stress._kit_models() / "sg13g2_moshv_parm.lib"
    (models / "sg13g2_moshv_parm.lib").write_text(source.read_text().replace("VGB_MAX", "VGB_LIMIT"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    with pytest.raises(stress.StressError, match="no VGS_MAX to VSB_MAX for sg13_hv_nmos"):
        stress.soa_values()


def test_post_prints_the_figure_over_the_rating(tmp_path, monkeypatch, capsys):
    print("stress: as a post script, a run over the rating prints its figure and exits 0")
    body = sources(levels("sg13_hv_nmos", "VDS", HV_LIMIT + 0.05)) + "\nXM1 d g s b sg13_hv_nmos w=1u l=0.45u ng=1"
    waves, deck = simulate(tmp_path / "run", body)
    shutil.copyfile(deck, waves.parent / "run.sp")
    monkeypatch.setenv("SIGNOFF_DIR", str(waves.parent))
    assert cli.main(["stress", "--post", "waves.raw"]) == 0
    output = capsys.readouterr().out
    assert "stress_margin_v = -0.0500" in output
    assert sum(" = " in line for line in output.splitlines()) == 1
    assert cli.main(["stress", str(waves)]) == 1
    print(output)


def test_post_fails_when_it_cannot_judge(tmp_path, monkeypatch):
    print("stress: as a post script, a missing file or no SIGNOFF_DIR exits non-zero")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cli.main(["stress", "--post", "waves.raw"]) == 2
    monkeypatch.delenv("SIGNOFF_DIR")
    assert cli.main(["stress", "--post", "waves.raw"]) == 2


def test_thresholds_are_the_highest_over_the_corners(tmp_path):
    for model, held in stress.THRESHOLDS.items():
        measured = {name: stress.measure_threshold(model, name, tmp_path / f"{model}-{name}")
                    for name in devices.corners()}
        highest = max(measured.values())
        print(f"stress: {model} threshold {highest:.4f} V at {max(measured, key=measured.get)}, held {held} V")
        assert len(measured) == 5
        assert highest <= held < highest + 0.002
