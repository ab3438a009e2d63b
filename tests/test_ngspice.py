"""ngspice runner tests"""

import pytest

from eskerpump import devices, ngspice


class RunError(ValueError):
    pass


DECK = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\necho \"half = $&v(b)\"\n.endc\n.end\n"


@pytest.mark.parametrize("line, failed", [
    ("Error: unknown subckt: xm1", True),
    ("  error on line 3", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 5e-07", True),
    ("tran simulation(s) aborted", True),
    ("Warning: could not find a valid modelname", True),
    ("half = 0.5", False),
    ("No. of Data Rows : 8803", False),
])
def test_failure_lines(line, failed):
    print(f"ngspice: {line!r} reads as {'a failure' if failed else 'no failure'}")
    text = f"Circuit: * case\n{line}\nNote: done\n"
    assert (ngspice.failure(text) == line.strip()) == failed
    if not failed:
        assert ngspice.failure(text) is None


def test_key_follows_every_part():
    print("ngspice: the cache key changes with each part and not with nothing")
    assert ngspice.key("models", "init", "deck") == ngspice.key("models", "init", "deck")
    assert ngspice.key("models", "init", "deck") != ngspice.key("models", "init", "deck ")
    assert ngspice.key("models", "init", "deck") != ngspice.key("model", "init", "deck")
    assert len(ngspice.key("a")) == 16


def test_run_returns_output_and_time(tmp_path):
    print("ngspice: a divider runs and reports its processor time")
    run = ngspice.run(tmp_path / "divider", DECK, devices.spiceinit(), 60, RunError)
    assert "half = 0.5" in run.output
    assert run.seconds >= 0 and run.folder == tmp_path / "divider"
    assert (tmp_path / "divider" / "deck.sp").read_text() == DECK


def test_run_refuses_a_failed_deck(tmp_path):
    print("ngspice: a deck that names an unknown subcircuit fails with the reason")
    with pytest.raises(RunError, match="ngspice failed .*unknown subckt"):
        ngspice.run(tmp_path / "bad", "* bad\nX1 a b nokit_cell\n.end\n", "", 60, RunError)


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    print("ngspice: no ngspice on PATH fails")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="ngspice is not on PATH"):
        ngspice.run(tmp_path / "none", DECK, "", 60, RunError)


def test_run_past_its_time_fails(tmp_path):
    print("ngspice: a run stopped at 0.2 s fails")
    slow = DECK.replace("op\n", "tran 1p 10m\n")
    with pytest.raises(RunError, match="stopped by signal"):
        ngspice.run(tmp_path / "slow", slow, "", 0.2, RunError)
