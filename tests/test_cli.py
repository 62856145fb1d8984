from rift import cli


def test_unknown_cell_is_named(capsys):
    assert cli.main(["build", "--cells", "rs_inv_1", "nosuch", "--no-char"]) == 2
    assert "no schematic for nosuch" in capsys.readouterr().err


def test_unknown_corner_is_named(capsys):
    assert cli.main(["build", "--corner", "ff", "--no-char"]) == 2
    assert "unknown corner ff" in capsys.readouterr().err


def test_missing_kit_stops_the_run(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    from rift import netlist
    netlist.model_bins.cache_clear()
    try:
        assert cli.main(["cell", "rs_inv_1", "--no-mag"]) == 2
    finally:
        netlist.model_bins.cache_clear()
    assert "PDK_ROOT is not set" in capsys.readouterr().err
