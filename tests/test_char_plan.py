import dataclasses
import math
import os

import pytest

from figures import close
from rift.char import deck, plan
from rift.tools import ToolError

TT = deck.Corner("tt", "tt", 1.8, 25.0)
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_ramp_is_the_slew_over_the_thresholds():
    assert plan.ramp(60e-12) == close(100e-12, rel=1e-9)
    assert plan.ramp(60e-12 * (1 + 2e-9)) != close(100e-12, rel=1e-9)


def test_window_grows_with_the_load():
    light, heavy = plan.point("a", 10e-12, 0.5e-15), plan.point("b", 10e-12, 60e-15)
    assert heavy.window > light.window > light.ramp
    assert heavy.stop == close(heavy.start + 2 * heavy.window, rel=1e-12)


def test_every_point_of_the_grid_lies_within_the_limits():
    points = plan.grid()
    assert deck.check("rs_inv_1", points) is points
    assert points[0].slew == close(10e-12, rel=1e-9)
    assert points[-1].load == close(60e-15, rel=1e-9)
    assert points[-1].slew != close(1.5e-9 * (1 + 2e-9), rel=1e-9)


BASE = plan.point("base", 0.12e-9, 5.5e-15)


def with_figure(name, value):
    if name == "stop":
        # the time step follows the stop time, so the sample count stays where it was
        samples = BASE.stop / BASE.step
        return dataclasses.replace(BASE, window=(value - BASE.start) / 2, step=value / samples)
    if name == "samples":
        return dataclasses.replace(BASE, step=BASE.stop / value)
    return dataclasses.replace(BASE, **{name: value})


LIMIT_CASES = [(name, end) for name in deck.LIMITS for end in (0, 1)]


@pytest.mark.parametrize("name, end", LIMIT_CASES)
def test_figure_just_inside_a_limit_passes(name, end):
    limit = deck.LIMITS[name][end]
    deck.check("rs_inv_1", [with_figure(name, limit * (1 + 1e-6 if end == 0 else 1 - 1e-6))])


@pytest.mark.parametrize("name, end", LIMIT_CASES)
def test_figure_just_past_a_limit_fails(name, end):
    limit = deck.LIMITS[name][end]
    point = with_figure(name, limit * (1 - 1e-6 if end == 0 else 1 + 1e-6))
    with pytest.raises(deck.PlanError, match=f"rs_inv_1, point base: {name} .* lies outside"):
        deck.check("rs_inv_1", [point])


def test_slew_in_nanoseconds_read_as_seconds_fails_before_a_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(plan, "point", lambda name, slew, load, original=plan.point: original(name, slew * 1e18, load))
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt rs_inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    job = plan.jobs("rs_inv_1", TT, PORTS, {"Y": "!A"}, tmp_path / "run")[0]
    with pytest.raises(deck.PlanError, match="point s0l0: slew 1e\\+07 s lies outside"):
        deck.prepare(job, netlist)
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("name, value", [("slew", math.nan), ("load", None), ("ramp", "1e-10"), ("window", math.inf),
                                         ("step", True)])
def test_garbled_figure_fails(name, value):
    with pytest.raises(deck.PlanError, match=f"point base: {name} .* not a finite number"):
        deck.check("rs_inv_1", [dataclasses.replace(BASE, **{name: value})])


@pytest.mark.parametrize("step", [0.0, -8e-12])
def test_time_step_of_zero_or_less_fails(step):
    with pytest.raises(deck.PlanError, match="time step .* not positive"):
        deck.check("rs_inv_1", [dataclasses.replace(BASE, step=step)])


def test_prepare_checks_a_point_set_by_hand(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt rs_inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    job = plan.jobs("rs_inv_1", TT, PORTS, {"Y": "!A"}, tmp_path / "run")[0]
    job.points = [dataclasses.replace(BASE, load=60e-12)]
    with pytest.raises(deck.PlanError, match="load 6e-11 F lies outside"):
        deck.prepare(job, netlist)
    assert not job.folder.exists()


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


def test_ngspice_time_out_fails_the_job(tmp_path, monkeypatch):
    job = plan.jobs("rs_inv_1", TT, PORTS, {"Y": "!A"}, tmp_path / "job")[0]
    job.folder.mkdir(parents=True)
    hanging = tmp_path / "bin" / "ngspice"
    hanging.parent.mkdir()
    hanging.write_text("#!/bin/sh\nexec sleep 30\n")
    hanging.chmod(0o755)
    monkeypatch.setenv("PATH", f"{hanging.parent}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ToolError, match="ngspice timed out after 0.5 s"):
        deck.run(job, timeout=0.5)
