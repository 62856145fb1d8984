import pytest

from rift.char import deck, plan
from rift.tools import ToolError

TT = deck.Corner("tt", "tt", 1.8, 25.0)
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_ramp_is_the_slew_over_the_thresholds():
    assert plan.ramp(60e-12) == pytest.approx(100e-12)


def test_window_grows_with_the_load():
    light, heavy = plan.point("a", 10e-12, 0.5e-15), plan.point("b", 10e-12, 60e-15)
    assert heavy.window > light.window > light.ramp
    assert heavy.stop == pytest.approx(heavy.start + 2 * heavy.window)


def test_inverter_is_one_timing_job_and_one_leakage_job(tmp_path):
    jobs = plan.jobs("rs_inv_1", TT, PORTS, {"Y": "!A"}, tmp_path)
    assert [job.kind for job in jobs] == ["timing", "leakage"]
    assert len(jobs[0].points) == len(plan.SLEWS) * len(plan.LOADS)
    assert [state["when"] for state in jobs[1].states] == ["!A", "A"]
    assert len({job.folder for job in jobs}) == 2


def test_timing_deck_runs_each_point(tmp_path):
    job = plan.jobs("rs_inv_1", TT, PORTS, {"Y": "!A"}, tmp_path)[0]
    text = deck.timing_deck(job)
    assert text.startswith("* rift characterisation: rs_inv_1 at tt")
    assert text.count("\ntran ") == len(job.points)
    assert text.count("\nreset") == len(job.points)
    assert "xdut a vgnd vnb vpb vpwr y rs_inv_1" in text
    assert "vvpwr vpwr 0 1.8" in text and "vvgnd vgnd 0 0" in text
    assert "wrdata waves/s4l4.txt v(a) v(y) i(vvgnd) i(vvnb) i(vvpb) i(vvpwr) i(va)" in text


def test_leakage_deck_takes_each_state(tmp_path):
    job = plan.jobs("rs_inv_1", TT, PORTS, {"Y": "!A"}, tmp_path)[1]
    text = deck.leakage_deck(job)
    assert "alter va dc = 0" in text and "alter va dc = 1.8" in text
    assert text.count("\nop") == 2
    assert "let leak_1 = 1.8 * (-i(vvpb)) + 1.8 * (-i(vvpwr))" in text


def test_prepared_job_stands_alone(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt rs_inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    job = plan.jobs("rs_inv_1", TT, PORTS, {"Y": "!A"}, tmp_path / "run")[0]
    deck.prepare(job, netlist)
    assert (job.folder / ".spiceinit").read_text() == deck.SPICEINIT
    assert (job.folder / "cell.spice").read_text() == netlist.read_text()
    assert (job.folder / deck.WAVES).is_dir()
    assert '.include "cell.spice"' in job.deck.read_text()


def test_wrong_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(ToolError, match="nokit"):
        deck.models("tt")


def test_missing_netlist_fails(tmp_path):
    job = plan.jobs("rs_inv_1", TT, PORTS, {"Y": "!A"}, tmp_path)[0]
    with pytest.raises(ToolError, match="absent.spice"):
        deck.prepare(job, tmp_path / "absent.spice")
