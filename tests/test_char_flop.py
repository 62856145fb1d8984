import itertools
import math
import os
import stat
from pathlib import Path

import numpy as np
import pytest

from figures import close
from rift import tools
from rift.char import CharError, deck, flop, measure, plan
from rift.char.measure import Edge

PS = 1e-12
REFERENCE = 300 * PS
TT = deck.Corner("tt", "tt", 1.8, 25.0)
INFO = {"cell": "rs_dff_1", "kind": "flop", "inputs": ["CLK", "D"], "outputs": ["Q"], "function": {"Q": "D"},
        "clock": "CLK", "stored": ("S", "Q"), "ports": ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"],
        "width": 8.16, "height": 3.33, "area": 27.1728}


def hyperbola(failing_at, scale):
    """A stand-in CLK to Q: the push-out grows as scale over the distance to failing_at (both in ps), and Q
    takes no value at or below it."""
    def delay(separation):
        distance = separation / PS - failing_at
        return math.inf if distance <= 0 else REFERENCE * (1 + scale / distance)
    return delay


def answer(failing_at, scale):
    return (failing_at + scale / flop.PUSH_OUT) * PS


def recorded(delay):
    calls = []

    def wrapped(separation):
        calls.append(separation)
        return delay(separation)
    return wrapped, calls


# push-out limit

def test_push_out_just_past_the_limit_fails():
    assert not flop.passes(REFERENCE * 1.101, REFERENCE)


def test_push_out_just_inside_the_limit_passes():
    assert flop.passes(REFERENCE * 1.099, REFERENCE)


def test_search_tells_apart_push_outs_either_side_of_the_limit():
    def delay(separation):
        return REFERENCE * (1.101 if separation < 37 * PS else 1.099)

    found = flop.search(delay, REFERENCE, 0.0, flop.FIRST_STEP)
    assert 37 * PS <= found <= 38 * PS


# convergence

@pytest.mark.parametrize("failing_at, scale", [(-62.0, 1.1), (10.0, 3.0), (80.0, 0.5), (-300.0, 20.0)])
@pytest.mark.parametrize("distance", [0.0, 0.3, -0.4, 30.0, -45.0, 400.0, -400.0])
def test_search_converges_within_a_picosecond(failing_at, scale, distance):
    expected = answer(failing_at, scale)
    found = flop.search(hyperbola(failing_at, scale), REFERENCE, expected + distance * PS, flop.FIRST_STEP)
    assert expected <= found <= expected + flop.RESOLUTION


def test_search_returns_a_separation_that_passes():
    delay = hyperbola(-62.0, 1.1)
    found = flop.search(delay, REFERENCE, 0.0, flop.FIRST_STEP)
    assert flop.passes(delay(found), REFERENCE)
    assert not flop.passes(delay(found - flop.RESOLUTION), REFERENCE)


def test_q_taking_no_value_is_the_failing_side():
    def delay(separation):
        return math.inf if separation < 141.3 * PS else REFERENCE * 1.02

    found = flop.search(delay, REFERENCE, 100 * PS, flop.FIRST_STEP)
    assert 141.3 * PS <= found <= 142.3 * PS


def test_search_with_a_push_out_that_falls_below_zero():
    def delay(separation):
        return REFERENCE * (1 + 0.3 - 0.0037 * separation / PS)

    found = flop.search(delay, REFERENCE, 0.0, flop.FIRST_STEP)
    assert 0.2 / 0.0037 * PS <= found <= (0.2 / 0.0037 + 1) * PS


# seed

def test_search_starts_at_the_neighbours_answer():
    delay, calls = recorded(hyperbola(-62.0, 1.1))
    flop.search(delay, REFERENCE, -47.5 * PS, flop.NEIGHBOUR_STEP)
    assert calls[0] == -47.5 * PS


def test_a_near_neighbour_saves_simulations():
    expected = answer(-62.0, 1.1)
    near, near_calls = recorded(hyperbola(-62.0, 1.1))
    far, far_calls = recorded(hyperbola(-62.0, 1.1))
    flop.search(near, REFERENCE, expected + 2 * PS, flop.NEIGHBOUR_STEP)
    flop.search(far, REFERENCE, expected + 300 * PS, flop.NEIGHBOUR_STEP)
    assert len(near_calls) <= 6
    assert len(near_calls) < len(far_calls)


# worst

@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_larger_constraint(order):
    assert flop.worst([141 * PS, 185 * PS][::order]) == 185 * PS


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_larger_of_two_negative_holds(order):
    assert flop.worst([-64 * PS, -28 * PS][::order]) == -28 * PS


def test_worst_of_nothing_fails():
    with pytest.raises(flop.SearchError):
        flop.worst([])


# failed measurements

@pytest.mark.parametrize("value", [float("nan"), None, "3e-10", -1e-10, 0.0, True])
def test_delay_that_is_no_number_fails_the_search(value):
    with pytest.raises(flop.SearchError, match="not a positive number"):
        flop.search(lambda separation: value, REFERENCE, 0.0, flop.FIRST_STEP)


def test_measurement_error_reaches_the_caller():
    def delay(separation):
        if separation < -30 * PS:
            raise measure.MeasureError("v(q) does not rise through 0.9 V")
        return REFERENCE * 1.01

    with pytest.raises(measure.MeasureError, match="does not rise"):
        flop.search(delay, REFERENCE, 0.0, flop.FIRST_STEP)


def test_search_that_never_passes_fails_by_count():
    delay, calls = recorded(lambda separation: math.inf)
    with pytest.raises(flop.SearchError, match="within 40 simulations"):
        flop.search(delay, REFERENCE, 0.0, flop.FIRST_STEP)
    assert len(calls) == flop.SEARCH_LIMIT


@pytest.mark.parametrize("value", [0.0, -3e-10, float("inf"), float("nan")])
def test_reference_that_is_no_positive_number_fails(value):
    with pytest.raises(flop.SearchError, match="reference delay"):
        flop.search(hyperbola(0.0, 1.0), value, 0.0, flop.FIRST_STEP)


# capture on drawn waveforms

COLUMNS = ["v(clk)", "v(d)", "v(q)", "i(vvgnd)", "i(vvnb)", "i(vvpb)", "i(vvpwr)", "i(vclk)", "i(vd)"]


def job_at(folder):
    return flop.plan_jobs(INFO, TT, folder)[1]


def capture_file(path, q_end=1.8, q_points=(400, 500)):
    """CLK rises from 100 to 120 ps; Q rises from 0 over q_points (ps) to q_end, on a 1 ps grid to 1 ns."""
    time = np.arange(0, 1001) * PS
    clock = np.interp(time, [0, 100 * PS, 120 * PS, 1], [0, 0, 1.8, 1.8])
    begin, end = q_points
    q = np.interp(time, [0, begin * PS, end * PS, 1], [0, 0, q_end, q_end])
    zero = np.zeros_like(time)
    rows = np.column_stack([time, clock, zero, q] + [zero] * 6)
    lines = ["time " + " ".join(COLUMNS)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def captured(path, folder):
    waves = measure.read_waves(path, COLUMNS)
    return flop.capture(waves, job_at(folder), 1.8, (100 * PS, 120 * PS), 1, 1000 * PS)


def test_capture_runs_from_the_clock_middle_to_q_middle(tmp_path):
    assert captured(capture_file(tmp_path / "q.txt"), tmp_path) == close(340 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("q_end", [0.0, 0.9, 1.8 * 0.899])
def test_q_ending_short_of_its_value_is_infinite(tmp_path, q_end):
    assert captured(capture_file(tmp_path / "q.txt", q_end=q_end), tmp_path) == math.inf


def test_q_ending_just_within_its_value_is_captured(tmp_path):
    assert math.isfinite(captured(capture_file(tmp_path / "q.txt", q_end=1.8 * 0.901), tmp_path))


def test_q_that_never_crosses_fails_the_search(tmp_path):
    path = capture_file(tmp_path / "q.txt", q_points=(0, 1))

    def delay(separation):
        return captured(path, tmp_path)

    with pytest.raises(measure.MeasureError, match="does not rise"):
        flop.search(delay, REFERENCE, 0.0, flop.FIRST_STEP)


def test_garbled_waveform_fails_the_search(tmp_path):
    path = capture_file(tmp_path / "q.txt")
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="cannot read"):
        flop.search(lambda separation: captured(path, tmp_path), REFERENCE, 0.0, flop.FIRST_STEP)


def test_missing_waveform_fails_the_search(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read waveform"):
        flop.search(lambda separation: captured(tmp_path / "none.txt", tmp_path), REFERENCE, 0.0, flop.FIRST_STEP)


# stimulus and deck

def test_source_points_place_each_edge_by_its_middle():
    source = flop.Source(0, [(100 * PS, 20 * PS), (300 * PS, 40 * PS)])
    expected = [(0.0, 0.0), (90 * PS, 0.0), (110 * PS, 1.8), (280 * PS, 1.8), (320 * PS, 0.0)]
    points = source.points(1.8)
    assert len(points) == len(expected)
    for (at, volts), (expected_at, expected_volts) in zip(points, expected):
        assert at == close(expected_at, abs=1e-6 * PS)
        assert volts == expected_volts
    assert [at / PS for at in source.window(1)] == [close(280, abs=1e-6), close(320, abs=1e-6)]


def test_source_with_overlapping_edges_fails():
    with pytest.raises(deck.PlanError, match="starts before"):
        flop.Source(1, [(100 * PS, 20 * PS), (105 * PS, 20 * PS)]).points(1.8)


def test_deck_sets_the_stored_value_on_the_stored_node(tmp_path):
    job = job_at(tmp_path)
    text = flop.flop_deck(job)
    lines = text.splitlines()
    assert lines[0].startswith("* rift characterisation: rs_dff_1 at tt")
    assert ".param stored=0" in lines and ".ic v(xdut.s)={stored}" in lines
    assert "xdut clk d vgnd vnb vpb vpwr q rs_dff_1" in lines
    assert lines[-1] == ".end"
    assert ".control" not in text


def test_pin_steps_toggle_their_pin_each_time():
    levels = {"clock": 0, "data": 0}
    for role, level in flop.PIN_STEPS:
        assert levels[role] != level
        levels[role] = level


def test_pin_steps_cover_every_state_of_an_edge_that_moves_nothing():
    levels, stored, seen = {"clock": 0, "data": 0}, 0, set()
    for role, level in flop.PIN_STEPS:
        levels[role] = level
        moved = role == "clock" and level and levels["data"] != stored
        stored = levels["data"] if role == "clock" and level else stored
        if not moved:
            other = levels["data" if role == "clock" else "clock"]
            seen.add((role, level, other, stored))
    data = {("data", level, clock, stored) for level, clock, stored in itertools.product((0, 1), repeat=3)}
    clock = {("clock", level, stored, stored) for level, stored in itertools.product((0, 1), repeat=2)}
    assert data | clock <= seen


def test_leakage_states_name_clock_data_and_stored_value(tmp_path):
    states = flop.leakage_states(job_at(tmp_path))
    assert [state["when"] for state in states][:3] == ["!CLK&!D&!Q", "!CLK&!D&Q", "!CLK&D&!Q"]
    assert len({state["when"] for state in states}) == 8


@pytest.mark.parametrize("change, message", [
    ({"clock": "CK"}, "no input"),
    ({"function": {"Q": "!D"}}, "is not Q = D"),
    ({"inputs": ["CLK", "D", "E"]}, "one data input"),
])
def test_cell_that_is_no_d_flip_flop_fails(tmp_path, change, message):
    with pytest.raises(CharError, match=message):
        flop.plan_jobs(INFO | change, TT, tmp_path)


# assembly

def edge(delay, rising, charge=3.6e-15, energy=50e-15):
    return Edge(delay, delay / 4, energy, charge, rising)


def parts(setup=20 * PS, hold=10 * PS, order=1):
    """Measurements of every job, with a distinct value at each constraint point: setup or hold plus row
    times 1 ps plus column times 0.1 ps. An order of -1 reverses every list of states and swaps the pulse
    widths of Q rising and Q falling."""
    grid = {(row, column): row * PS + column * 0.1 * PS for row, column in itertools.product(range(3), repeat=2)}
    edges = {f"s{row}l{column}": (edge(300 * PS + row * PS, True), edge(290 * PS, True))
             for row, column in itertools.product(range(5), repeat=2)}
    pins = {"CLK": {"rise": [(3.0e-15, 20e-15, False), (3.3e-15, 40e-15, True)][::order],
                    "fall": [(-2.9e-15, 30e-15, False), (-3.1e-15, 31e-15, False)][::order]},
            "D": {"rise": [(9e-15, -3e-15, False), (2e-15, -1e-15, False)][::order],
                  "fall": [(-9e-15, 15e-15, False), (-2e-15, 2e-15, False)][::order]}}
    high, low = (138 * PS, 185 * PS)[::order], (164 * PS, 141 * PS)[::order]
    found = {"clock_to_q": {"edges": edges, "cpu": 20.0, "simulations": 25}}
    for kind, base in (("setup", setup), ("hold", hold)):
        for way, shift in (("rise", 0), ("fall", 50 * PS)):
            found[f"{kind}_{way}"] = {"constraint": {key: base + shift + value for key, value in grid.items()},
                                      "cpu": 25.0, "simulations": 80}
    # each clock slew of the grid adds 10 ps to both widths
    found["pulse"] = {"pulse": {key: value + column * 10 * PS for column, slew in enumerate(flop.CONSTRAINT_SLEWS)
                                for key, value in (((True, 1, slew), high[0]), ((True, 0, slew), high[1]),
                                                   ((False, 1, slew), low[0]), ((False, 0, slew), low[1]))},
                      "cpu": 15.0, "simulations": 100}
    found["pin_leakage"] = {"pins": pins, "leakage": [{"when": "!CLK&!D&!Q", "power": 1e-9}], "cpu": 25.0,
                            "simulations": 43}
    return found


def test_constraint_tables_run_by_data_row_then_clock_column():
    result = flop.assemble(INFO, TT, parts())
    setup, hold = result["constraints"]
    assert (setup["type"], hold["type"]) == ("setup_rising", "hold_rising")
    assert setup["rise_constraint"][2][1] == close(22.1 * PS, abs=1e-6 * PS)
    assert setup["fall_constraint"][0][2] == close(70.2 * PS, abs=1e-6 * PS)
    assert hold["rise_constraint"][1][0] == close(11 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_pulse_widths_take_the_worse_of_both_outputs(order):
    widths = flop.assemble(INFO, TT, parts(order=order))["min_pulse_width"]
    assert set(widths) == {"high", "low"}
    assert widths["high"] == [close(value * PS, abs=1e-6 * PS) for value in (185, 195, 205)]
    assert widths["low"] == [close(value * PS, abs=1e-6 * PS) for value in (164, 174, 184)]


@pytest.mark.parametrize("order", [1, -1])
def test_capacitance_takes_the_largest_state_and_the_table_edges(order):
    pins = flop.assemble(INFO, TT, parts(order=order))["pins"]
    assert pins["CLK"]["rise_capacitance"] == close(3.6e-15 / 1.8, rel=1e-9)
    assert pins["CLK"]["fall_capacitance"] == close(3.1e-15 / 1.8, rel=1e-9)
    assert pins["D"]["rise_capacitance"] == close(9e-15 / 1.8, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_pin_power_takes_the_largest_state_and_leaves_out_edges_that_move_q(order):
    power = flop.assemble(INFO, TT, parts(order=order))["pin_power"]
    assert power["CLK"] == {"rise": 20e-15, "fall": 31e-15}
    assert power["D"] == {"rise": -1e-15, "fall": 15e-15}


def test_rise_power_loses_the_load_charge():
    arc = flop.assemble(INFO, TT, parts())["arcs"][0]
    assert arc["rise_power"][0][4] == close(50e-15 - plan.LOADS[4] * 1e-12 * 1.8 ** 2, rel=1e-9)
    assert arc["fall_power"][0][4] == close(50e-15, rel=1e-9)


def test_cpu_adds_every_job():
    assert flop.assemble(INFO, TT, parts())["cpu"] == close(160.0, rel=1e-12)


def test_setup_and_hold_with_no_window_between_them_fail():
    with pytest.raises(measure.MeasureError, match="no window"):
        flop.assemble(INFO, TT, parts(setup=-30 * PS, hold=10 * PS))


# the ngspice session, on a stand-in ngspice

STAND_IN = """#!/bin/sh
# answers echo, and does what its mode says to tran
while read -r line; do
  case "$line" in
    echo*) echo "${line#echo }" ;;
    tran*)
      case "$MODE" in
        error) echo "doAnalyses: TRAN:  Timestep too small; time = 1e-10" ;;
        quit) exit 0 ;;
      esac ;;
    quit) exit 0 ;;
  esac
done
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text(STAND_IN)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def session(mode):
        monkeypatch.setenv("MODE", mode)
        job = job_at(tmp_path / "job")
        flop.prepare(job, Path(__file__).parent / "cases" / "char_dff_q_from_s.spice")
        return flop.Session(job)
    return session


def transient(session):
    session.store(0)
    return session.transient("search", flop.Source(0, [(100 * PS, 20 * PS)]), flop.Source(1), 1.7e-15, 1e-9,
                             flop.SEARCH_STEP)


@pytest.mark.parametrize("mode, message", [("error", "Timestep too small"), ("quit", "ended before it answered"),
                                           ("silent", "cannot read waveform")])
def test_session_that_gets_no_waveform_fails(stand_in, mode, message):
    with pytest.raises(measure.MeasureError, match=message):
        with stand_in(mode) as session:
            transient(session)
    assert not tools._running


def test_session_reaps_its_ngspice(stand_in):
    with stand_in("silent") as session:
        session.send(["set wr_vecnames"])
        pid = session.process.pid
    assert session.cpu >= 0
    assert pid not in tools._running
    with pytest.raises(ChildProcessError):
        os.waitpid(pid, os.WNOHANG)
