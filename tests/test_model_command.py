"""The model command"""

from eskerpump import cli, design, devices, model, overhead, target


def test_model_prints_every_term(tmp_path, capsys):
    print("model command: tt, tables made in a fresh folder")
    point = design.load(design.DEFAULT, target.load())
    count = sum(len(part) for part in devices.sweeps_for(point, ["tt"]).values()) + len(overhead.sweeps(point, "tt"))
    status = cli.main(["model", "--corner", "tt", "--tables", str(tmp_path), "-j", "2"])
    output = capsys.readouterr().out
    assert status == 0, output
    assert f"device tables: {count} of {count} sweeps run in ngspice, 0 from the cache" in output
    tables = output.split("\n\n")[1:-1]
    assert len(tables) == len(model.operating_points())
    for text in tables:
        names = [line.split()[0] for line in text.splitlines()[3:]]
        assert names == [term[0] for term in model.TERMS], text
    assert "total_area_um2" in output

    # run again from the cache
    status = cli.main(["model", "--corner", "tt", "--tables", str(tmp_path), "-j", "2"])
    assert status == 0
    assert f"0 of {count} sweeps run in ngspice, {count} from the cache" in capsys.readouterr().out


def test_model_refuses_unknown_corner(tmp_path, capsys):
    print("model command: corner nocorner")
    status = cli.main(["model", "--corner", "nocorner", "--tables", str(tmp_path)])
    assert status == 2
    assert "unknown corner 'nocorner'" in capsys.readouterr().err
