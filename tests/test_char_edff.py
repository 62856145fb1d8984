import itertools
import math
import os
import stat
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from figures import close
from rift import char
from rift.char import CharError, deck, edff, flop, measure, plan
from rift.char.measure import Edge

PS = 1e-12
TT = deck.Corner("tt", "tt", 1.8, 25.0)
INFO = {"cell": "rs_edff_1", "kind": "edff", "inputs": ["CLK", "D"], "outputs": ["Q", "ERR"], "function": {"Q": "D"},
        "clock": "CLK", "error": "ERR", "stored": ("S", "Q"), "ports": ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "ERR"],
        "width": 14.72, "height": 3.33, "area": 49.0176}
DRAFT = Path(__file__).parent / "cases" / "char_edff_draft.spice"


def recorded(fails):
    calls = []

    def wrapped(at):
        calls.append(at)
        return fails(at)
    return wrapped, calls


def past(limit):
    """A stand-in judgement: D at a separation (s) below limit (ps) still raises ERR."""
    return lambda at: at < limit * PS


# the boundary search

@pytest.mark.parametrize("limit", [271.3, 498.6, 606.0, 829.0])
@pytest.mark.parametrize("seed", [None, 300.0, 497.9, 640.0, 828.5])
def test_boundary_lies_within_a_picosecond_of_the_limit(limit, seed):
    found = edff.boundary(past(limit), 270 * PS, 830 * PS, None if seed is None else seed * PS)
    assert limit * PS <= found <= limit * PS + edff.RESOLUTION


def test_boundary_returns_the_passing_end():
    fails = past(498.6)
    found = edff.boundary(fails, 270 * PS, 830 * PS)
    assert not fails(found) and fails(found - edff.RESOLUTION)


def test_arrival_just_past_the_hold_passes_and_just_inside_fails():
    found = edff.boundary(past(498.6), 270 * PS, 830 * PS)
    assert not past(498.6)(found + 0.01 * PS)
    assert past(498.6)(found - 1.01 * PS)


def test_a_near_seed_saves_simulations():
    near, near_calls = recorded(past(498.6))
    far, far_calls = recorded(past(498.6))
    edff.boundary(near, 270 * PS, 830 * PS, 498.0 * PS, edff.GUESS_STEP)
    edff.boundary(far, 270 * PS, 830 * PS)
    assert near_calls[0] == 498.0 * PS
    assert len(near_calls) <= 3 < len(far_calls)


def test_search_at_its_simulation_limit_passes_and_one_short_fails():
    fails, calls = recorded(past(498.6))
    edff.boundary(fails, 270 * PS, 830 * PS)
    needed = len(calls)
    assert edff.boundary(past(498.6), 270 * PS, 830 * PS, limit=needed) >= 498.6 * PS
    with pytest.raises(flop.SearchError, match=f"within {needed - 1} simulations"):
        edff.boundary(past(498.6), 270 * PS, 830 * PS, limit=needed - 1)


def test_seed_that_never_brackets_fails_by_count():
    with pytest.raises(flop.SearchError, match="within 40 simulations"):
        edff.boundary(lambda at: True, 0.0, 1.0, 1e-12, step=1e-15)


@pytest.mark.parametrize("seed", [None, 500.0])
def test_window_that_never_ends_fails(seed):
    with pytest.raises(flop.SearchError, match="ends passing, fails"):
        edff.boundary(lambda at: True, 270 * PS, 830 * PS, None if seed is None else seed * PS)


@pytest.mark.parametrize("seed", [None, 500.0])
def test_no_error_inside_the_window_fails(seed):
    with pytest.raises(flop.SearchError, match="starts failing, passes"):
        edff.boundary(lambda at: False, 270 * PS, 830 * PS, None if seed is None else seed * PS)


def test_ends_in_the_wrong_order_fail():
    with pytest.raises(flop.SearchError, match="does not lie below"):
        edff.boundary(past(500), 830 * PS, 270 * PS)


@pytest.mark.parametrize("value", [None, 1, 0.0, "yes", np.bool_(True)])
def test_judgement_that_is_no_bool_fails(value):
    with pytest.raises(flop.SearchError, match="neither true nor false"):
        edff.boundary(lambda at: value, 270 * PS, 830 * PS)


def test_failed_measure_reaches_the_caller():
    def fails(at):
        if at > 600 * PS:
            raise measure.MeasureError("v(err) does not rise through 0.9 V")
        return True

    with pytest.raises(measure.MeasureError, match="does not rise"):
        edff.boundary(fails, 270 * PS, 830 * PS)


# the latest hold, the closing edge and the quoted pulse widths


@pytest.mark.parametrize("hold, expected", [(600 * PS, 0.5), (400 * PS, 0.25), (200 * PS, 0.1)])
def test_search_starts_from_the_first_arrival_that_raises_err(hold, expected):
    tried = []

    def disturbed(arrival):
        tried.append(arrival)
        return arrival < hold

    assert edff.inside(disturbed, 1000 * PS) == expected
    assert tried == [close(share * 1000 * PS, abs=1e-18) for share in edff.INSIDE[:len(tried)]]


def test_no_arrival_that_raises_err_fails():
    with pytest.raises(edff.SearchError, match="no arrival of D at 0.5, 0.25, 0.1 of Td"):
        edff.inside(lambda arrival: arrival < 99 * PS, 1000 * PS)

@pytest.mark.parametrize("order", [1, -1])
def test_latest_hold_of_a_column_in_either_order(order):
    values = [498.6 * PS, 537.9 * PS][::order]
    table = {(0, 1): values[0], (1, 1): values[1], (2, 1): 400 * PS, (0, 0): 900 * PS, (2, 2): 950 * PS}
    row, value = edff.latest(table, 1)
    assert value == 537.9 * PS
    assert row == (1 if order == 1 else 0)


def test_latest_of_a_column_with_no_hold_fails():
    with pytest.raises(flop.SearchError, match="no hold"):
        edff.latest({(0, 0): 500 * PS}, 2)


@pytest.mark.parametrize("hold, expected", [(100.0, 5.0), (250.0, 5.0), (251.0, 5.02), (600.0, 12.0), (-400.0, 8.0)])
def test_closing_edge_offset_is_five_picoseconds_or_two_percent(hold, expected):
    assert edff.offset(hold * PS) == close(expected * PS, abs=1e-6 * PS)


def test_quoted_width_with_q_right_at_the_margin_is_the_margin_over_error():
    widths = edff.quoted({"high": [600 * PS, 640 * PS], "low": [180 * PS, 150 * PS]},
                         {"high": [None, 720 * PS], "low": [None, None]})
    assert widths["high"] == [close(660 * PS, abs=1e-6 * PS), close(720 * PS, abs=1e-6 * PS)]
    assert widths["low"] == [close(198 * PS, abs=1e-6 * PS), close(165 * PS, abs=1e-6 * PS)]


@pytest.mark.parametrize("order", [1, -1])
def test_quoted_width_is_the_margin_over_error_or_the_output_width(order):
    error = {"high": [600 * PS, 640 * PS][::order], "low": [180 * PS, 150 * PS][::order]}
    output = {"high": [190 * PS, 720 * PS][::order], "low": [210 * PS, 160 * PS][::order]}
    widths = edff.quoted(error, output)
    expected = {"high": [660 * PS, 720 * PS], "low": [210 * PS, 165 * PS]}
    for phase in ("high", "low"):
        assert widths[phase] == [close(value, abs=1e-6 * PS) for value in expected[phase][::order]]


def test_a_high_phase_short_of_the_quoted_one_is_short_of_the_error_width():
    widths = edff.quoted({"high": [600 * PS], "low": [150 * PS]}, {"high": [190 * PS], "low": [160 * PS]})
    assert edff.SHORT * widths["high"][0] < 600 * PS < widths["high"][0]


@pytest.mark.parametrize("error, output, message", [
    ({"high": [600 * PS], "low": [150 * PS]}, {"high": [190 * PS, 200 * PS], "low": [160 * PS]}, "against"),
    ({"high": [float("nan")], "low": [150 * PS]}, {"high": [190 * PS], "low": [160 * PS]}, "not positive"),
    ({"high": [-600 * PS], "low": [150 * PS]}, {"high": [-190 * PS], "low": [160 * PS]}, "not positive"),
])
def test_garbled_widths_fail(error, output, message):
    with pytest.raises(flop.SearchError, match=message):
        edff.quoted(error, output)


# seeds of the hold grid

def test_guess_adds_the_shifts_of_a_row_and_a_column():
    found = {(0, 0): 499.2 * PS, (0, 1): 537.9 * PS, (0, 2): 606.0 * PS, (1, 2): 564.8 * PS}
    seed, step = edff.guess(found, 1, 1, [542 * PS, 580 * PS, 650 * PS])
    assert seed == close(496.7 * PS, abs=1e-6 * PS)
    assert step == edff.GUESS_STEP


def test_guess_along_the_first_row_follows_td():
    seed, step = edff.guess({(0, 0): 499.2 * PS}, 0, 1, [542 * PS, 580 * PS, 650 * PS])
    assert seed == close(537.2 * PS, abs=1e-6 * PS)
    assert step == edff.GUESS_STEP


def test_guess_along_the_first_row_with_no_shifts_takes_the_neighbour():
    assert edff.guess({(0, 0): -18.0 * PS}, 0, 1) == (-18.0 * PS, flop.NEIGHBOUR_STEP)


def test_setup_guess_moves_down_by_the_growth_of_clk_to_q():
    seed, step = edff.setup_guess({(0, 0): -18.1 * PS}, 0, 1, {0: 141.4 * PS, 1: 180.6 * PS})
    assert seed == close(-57.3 * PS, abs=1e-6 * PS)
    assert step == edff.GUESS_STEP


def test_guess_of_a_new_row_takes_the_hold_above_and_the_first_point_none():
    found = {(0, 0): 499.2 * PS, (0, 1): 537.9 * PS, (0, 2): 606.0 * PS}
    assert edff.guess(found, 1, 2, [542 * PS] * 3) == (606.0 * PS, flop.NEIGHBOUR_STEP)
    assert edff.guess({}, 0, 0, [542 * PS] * 3) == (None, flop.NEIGHBOUR_STEP)


# hold and pulse widths on a stand-in cell

class Cell:
    """A stand-in rs_edff_1: Td and the closing edge of each clock column, and the rules by which an error is
    latched or data on time passes clean. The hold of a D edge is its closing edge less a share of D's ramp."""

    def __init__(self, closing=(500.0, 540.0, 610.0), share=0.2, path=40.0, low=(150.0, 170.0, 260.0), fall_extra=0.0,
                 output=None):
        self.closing, self.share, self.path, self.low, self.fall_extra = closing, share, path, low, fall_extra
        self.slews = {plan.ramp(slew * 1e-9): column for column, slew in enumerate(edff.CONSTRAINT_SLEWS)}
        self.calls = 0
        # the shortest phase after which Q takes each level, in ps, by (high, level) and clock column
        self.output = output or {(True, 1): (70.0, 130.0, 210.0), (True, 0): (120.0, 145.0, 240.0),
                                 (False, 1): (180.0, 158.0, 280.0), (False, 0): (85.0, 156.0, 278.0)}
        self.searched = []

    def hold(self, before, clock_ramp, data_ramp):
        extra = self.fall_extra if before else 0.0
        return (self.closing[self.slews[clock_ramp]] + extra) * PS - self.share * data_ramp

    def delay_line(self, session, slew):
        column = edff.CONSTRAINT_SLEWS.index(slew)
        return self.closing[column] * PS + 40 * PS, 250 * PS

    def error_pulse(self, session, before, clock_ramp, data_ramp, arrival, high, after=0.0):
        self.calls += 1
        error = arrival < self.hold(before, clock_ramp, data_ramp) and high > arrival - self.path * PS
        return error, True

    def error_latched(self, session, before, clock_ramp, data_ramp, arrival, high, after=0.0):
        return self.error_pulse(session, before, clock_ramp, data_ramp, arrival, high)[0]

    def on_time(self, session, before, clock_ramp, data_ramp, arrival, high, width, settle):
        self.calls += 1
        return width >= self.low[self.slews[clock_ramp]] * PS

    def pulse_delay(self, session, high, level, slew, runts=False):
        shortest = self.output[high, level][edff.CONSTRAINT_SLEWS.index(slew)] * PS
        return (lambda width: 300 * PS if width >= shortest else math.inf), 300 * PS

    def pulse_width(self, session, high, level, slew, runts=False, seed=None):
        self.searched.append((high, level, slew))
        return self.output[high, level][edff.CONSTRAINT_SLEWS.index(slew)] * PS


def stand_in_cell(monkeypatch, **options):
    found = Cell(**options)
    for name in ("delay_line", "error_pulse", "error_latched", "on_time"):
        monkeypatch.setattr(edff, name, getattr(found, name))
    for name in ("pulse_delay", "pulse_width"):
        monkeypatch.setattr(flop, name, getattr(found, name))
    return found


@pytest.fixture
def cell(monkeypatch):
    return stand_in_cell(monkeypatch)


def session():
    return SimpleNamespace(job=SimpleNamespace(log="deck.log", output="Q"), vdd=1.8)


@pytest.mark.parametrize("rising", [True, False])
def test_hold_grid_on_a_stand_in_cell(cell, rising):
    found = edff.hold(session(), rising)
    assert set(found) == set(itertools.product(range(3), repeat=2))
    for (row, column), value in found.items():
        expected = cell.hold(0 if rising else 1, plan.ramp(edff.CONSTRAINT_SLEWS[column] * 1e-9),
                             plan.ramp(edff.CONSTRAINT_SLEWS[row] * 1e-9))
        assert expected <= value <= expected + edff.RESOLUTION
    assert cell.calls <= 60


def test_hold_that_changes_q_fails(cell, monkeypatch):
    monkeypatch.setattr(edff, "error_pulse", lambda *arguments: (True, False))
    with pytest.raises(measure.MeasureError, match="changes Q"):
        edff.hold(session(), True)


def stand_in_waits(cell):
    holds = {}
    for edge, before in (("rise", 0), ("fall", 1)):
        holds[edge] = {(row, column): cell.hold(before, plan.ramp(clock * 1e-9), plan.ramp(data * 1e-9))
                       for (row, data), (column, clock) in itertools.product(enumerate(edff.CONSTRAINT_SLEWS),
                                                                             repeat=2)}
    parts = {"hold_rise": {"constraint": holds["rise"]}, "hold_fall": {"constraint": holds["fall"]}}
    return parts.__getitem__


def test_error_widths_from_the_latest_hold_with_the_margin(cell):
    found = edff.error_widths(session(), stand_in_waits(cell))
    for column in range(3):
        # the latest hold of a column is that of the fastest D, and the error arrives offset() before it
        hold = cell.closing[column] * PS - cell.share * plan.ramp(edff.CONSTRAINT_SLEWS[0] * 1e-9)
        shortest = hold - edff.offset(hold) - cell.path * PS
        assert shortest <= found["error"]["high"][column] <= shortest + edff.RESOLUTION
        assert found["widths"]["high"][column] == close(edff.MARGIN * found["error"]["high"][column], rel=1e-12)
        assert cell.low[column] * PS <= found["error"]["low"][column] <= cell.low[column] * PS + edff.RESOLUTION
    # Q needs more than the margin over ERR's only at the low phase of the fastest clock, where Q rising is searched
    assert found["output"] == {"high": [None] * 3, "low": [close(180 * PS, rel=1e-12), None, None]}
    assert cell.searched == [(False, 1, edff.CONSTRAINT_SLEWS[0])]
    # the fall of CLKD (250 ps) with the margin outlasts Q's low phase at the fastest clock
    assert found["widths"]["low"][0] == close(edff.MARGIN * 250 * PS, rel=1e-12)
    assert found["widths"]["low"][1] == close(edff.MARGIN * 250 * PS, rel=1e-12)
    assert found["widths"]["low"][2] == close(edff.MARGIN * found["error"]["low"][2], rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_output_widths_take_the_worse_level(monkeypatch, order):
    levels = [(200.0, 145.0, 240.0), (230.0, 145.0, 240.0)][::order]
    cell = stand_in_cell(monkeypatch, output={(True, 1): levels[0], (True, 0): levels[1], (False, 1): (1.0, 1.0, 1.0),
                                         (False, 0): (1.0, 1.0, 1.0)})
    found = edff.output_widths(None, {"high": [150 * PS] * 3, "low": [150 * PS] * 3})
    assert found == {"high": [close(230 * PS, rel=1e-12), None, close(240 * PS, rel=1e-12)], "low": [None] * 3}
    assert len(cell.searched) == 4


@pytest.mark.parametrize("fall_extra", [30.0, -30.0])
def test_error_widths_take_the_worse_d_edge(monkeypatch, fall_extra):
    cell = stand_in_cell(monkeypatch, fall_extra=fall_extra)
    found = edff.error_widths(session(), stand_in_waits(cell))
    hold = (cell.closing[1] + max(fall_extra, 0)) * PS - cell.share * plan.ramp(edff.CONSTRAINT_SLEWS[0] * 1e-9)
    shortest = hold - edff.offset(hold) - cell.path * PS
    assert shortest <= found["error"]["high"][1] <= shortest + edff.RESOLUTION


def test_short_check_fails_where_the_output_width_rules(monkeypatch):
    # Q needs a high phase so long that 30 % short of it an error is still latched
    cell = stand_in_cell(monkeypatch, output={(True, 1): (900.0,) * 3, (True, 0): (900.0,) * 3, (False, 1): (1.0,) * 3,
                                         (False, 0): (1.0,) * 3})
    with pytest.raises(measure.MeasureError, match="still latches an error"):
        edff.error_widths(session(), stand_in_waits(cell))


# judgements on drawn waveforms

COLUMNS = ["v(clk)", "v(d)", "v(q)", "i(vvgnd)", "i(vvnb)", "i(vvpb)", "i(vvpwr)", "i(vclk)", "i(vd)", "v(err)",
           "v(xdut.clkd)"]


def job_at(folder):
    return edff.plan_jobs(INFO, TT, folder)[0]


def waves_file(path, err_end, q_end=0.0, garble=False):
    """ERR ramps from 0 at 400 ps to err_end (V) at 500 ps, on a 1 ps grid to 1 ns; Q ramps to q_end."""
    time = np.arange(0, 1001) * PS
    err = np.interp(time, [0, 400 * PS, 500 * PS, 1], [0, 0, err_end, err_end])
    q = np.interp(time, [0, 400 * PS, 500 * PS, 1], [0, 0, q_end, q_end])
    zero = np.zeros_like(time)
    rows = np.column_stack([time, zero, zero, q] + [zero] * 6 + [err, zero])
    lines = ["time " + " ".join(COLUMNS)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    if garble:
        lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return measure.read_waves(path, COLUMNS) if not garble else path


def test_job_waveforms_hold_err_and_the_delayed_clock(tmp_path):
    assert job_at(tmp_path).columns() == COLUMNS


@pytest.mark.parametrize("share, expected", [(0.101, True), (0.099, False)])
def test_err_just_past_the_captured_level_is_raised(tmp_path, share, expected):
    waves = waves_file(tmp_path / "w.txt", share * 1.8)
    assert edff.raised(waves, job_at(tmp_path), 1.8, 900 * PS) is expected


@pytest.mark.parametrize("share, expected", [(0.899, False), (0.901, True)])
def test_q_just_within_the_captured_level_holds(tmp_path, share, expected):
    waves = waves_file(tmp_path / "w.txt", 0.0, q_end=share * 1.8)
    assert edff.holds(waves, job_at(tmp_path), 1.8, 1, 900 * PS) is expected


def test_garbled_waveform_fails_the_search(tmp_path):
    path = waves_file(tmp_path / "w.txt", 1.8, garble=True)
    job = job_at(tmp_path)

    def fails(at):
        return edff.raised(measure.read_waves(path, job.columns()), job, 1.8, 900 * PS)

    with pytest.raises(measure.MeasureError, match="cannot read"):
        edff.boundary(fails, 270 * PS, 830 * PS)


def test_waveform_without_err_fails(tmp_path):
    waves = waves_file(tmp_path / "w.txt", 1.8)
    del waves.columns["v(err)"]
    with pytest.raises(measure.MeasureError, match="no column v\\(err\\)"):
        edff.raised(waves, job_at(tmp_path), 1.8, 900 * PS)


def test_quiet_fails_on_an_error_with_inputs_on_time(tmp_path):
    waves = waves_file(tmp_path / "w.txt", 1.8)
    flop.quiet(waves, job_at(tmp_path), 1.8, 400 * PS)
    with pytest.raises(measure.MeasureError, match="an error with every input on time"):
        flop.quiet(waves, job_at(tmp_path), 1.8, 411 * PS)


# stimulus and deck

def half_points(source):
    points = source.points(1.8)
    time = np.array([at for at, _ in points] + [10e-9])
    volts = np.array([value for _, value in points] + [points[-1][1]])
    return sorted(at for rising in (True, False) for at in measure.crossings(time, volts, 0.9, rising))


@pytest.mark.parametrize("width", [300.0, 716.0, 717.0, 900.0])
def test_runt_pulse_keeps_its_half_points_width_apart(width):
    ramp = plan.ramp(0.43e-9)
    source = flop.Source(0, [(500 * PS, ramp), (500 * PS + width * PS, ramp)], runts=True)
    assert half_points(source) == [close(500 * PS, abs=1e-6 * PS), close((500 + width) * PS, abs=1e-6 * PS)]
    assert max(volts for _, volts in source.points(1.8)) <= 1.8


def test_runt_dip_between_unequal_ramps_keeps_its_half_points():
    source = flop.Source(1, [(500 * PS, 200 * PS), (600 * PS, 300 * PS), (2000 * PS, 100 * PS)], runts=True)
    assert half_points(source) == [close(value * PS, abs=1e-6 * PS) for value in (500, 600, 2000)]
    # the dip turns back at 30 % of the swing: 100 ps apart over ramps of 200 and 300 ps
    assert source.points(1.8)[2][1] == close(1.8 * 0.3, abs=1e-9)


def test_overlapping_edges_without_runts_still_fail():
    with pytest.raises(deck.PlanError, match="starts before"):
        flop.Source(0, [(500 * PS, 717 * PS), (800 * PS, 717 * PS)]).points(1.8)


@pytest.mark.parametrize("width", [0.0, -10.0])
def test_runt_that_never_reaches_half_the_supply_fails(width):
    with pytest.raises(deck.PlanError, match="never reaches half"):
        flop.Source(0, [(500 * PS, 100 * PS), (500 * PS + width * PS, 100 * PS)], runts=True).points(1.8)


def test_deck_starts_err_low_with_a_load(tmp_path):
    job = job_at(tmp_path)
    text = flop.flop_deck(job, edff.deck_lines(job))
    lines = text.splitlines()
    assert "xdut clk d vgnd vnb vpb vpwr q err rs_edff_1" in lines
    assert ".ic v(xdut.s)={stored}" in lines
    assert ".ic v(xdut.l)=1.8" in lines
    assert f"cerr err 0 {flop.CONSTRAINT_LOAD * 1e-12:.12g}" in lines
    assert lines[-1] == ".end"


def test_every_job_waits_only_for_jobs_started_before_it():
    for kind, needs in edff.NEEDS.items():
        assert all(edff.KINDS.index(need) < edff.KINDS.index(kind) for need in needs)


@pytest.mark.parametrize("change, message", [
    ({"error": "E"}, "no output"),
    ({"error": None}, "no output"),
    ({"function": {"Q": "!D"}}, "is not Q = D"),
    ({"clock": "CK"}, "no input"),
])
def test_cell_that_is_no_edff_fails(tmp_path, change, message):
    with pytest.raises(CharError, match=message):
        edff.plan_jobs(INFO | change, TT, tmp_path)


# what characterisation reads of the cell

@pytest.fixture
def described(monkeypatch, tmp_path):
    schematic = SimpleNamespace(ports=INFO["ports"], signal_ports=lambda: ["CLK", "D", "Q", "ERR"],
                                devices=[SimpleNamespace(drain="S", gate="CLKP", source="MB")])
    recipe = {"kind": "edff", "clock": "CLK", "function": {"Q": "D"}, "error": "ERR", "stored": ("S", "Q")}
    monkeypatch.setattr(char.netlist, "read", lambda path, rules: schematic)
    monkeypatch.setattr(char.cells, "read_recipe", lambda path: dict(recipe))
    monkeypatch.setattr(char, "lef_size", lambda path: (22.08, 3.33))

    def describe(**change):
        recipe.update(change)
        return char.describe("rs_edff_1", tmp_path)
    return describe


def test_error_output_is_an_output_with_no_function(described):
    info = described()
    assert (info["inputs"], info["outputs"], info["error"], info["clock"]) == (["CLK", "D"], ["Q", "ERR"], "ERR", "CLK")
    assert info["function"] == {"Q": "D"}


@pytest.mark.parametrize("error", ["E", None, "Q"])
def test_error_output_that_is_no_free_output_fails(described, error):
    with pytest.raises(CharError, match="names error output"):
        described(error=error)


# the ngspice session, on a stand-in ngspice that keeps what it is sent

STAND_IN = """#!/bin/sh
while read -r line; do
  echo "$line" >> sent.txt
  case "$line" in
    echo*) echo "${line#echo }" ;;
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
    job = job_at(tmp_path / "job")
    flop.prepare(job, DRAFT, edff.deck_lines(job))
    return job


def test_session_sets_the_err_load_and_its_options_after_each_reset(stand_in):
    with flop.Session(stand_in, options=edff.SESSION_OPTIONS) as session:
        session.store(1)
        with pytest.raises(measure.MeasureError, match="cannot read waveform"):
            session.transient("error", flop.Source(0, [(100 * PS, 20 * PS)]), flop.Source(1), 1.7e-15, 1e-9,
                              flop.SEARCH_STEP, error_load=18e-15)
    sent = (stand_in.folder / "sent.txt").read_text().splitlines()
    assert sent.count(edff.SESSION_OPTIONS[0]) == 2
    assert sent[sent.index("reset") + 1] == edff.SESSION_OPTIONS[0]
    assert "alter cerr 1.8e-14" in sent


@pytest.mark.parametrize("load", [0.05e-15, 2e-12])
def test_err_load_outside_the_limits_fails(stand_in, load):
    with flop.Session(stand_in) as session:
        with pytest.raises(deck.PlanError, match="error load"):
            session.transient("error", flop.Source(0, [(100 * PS, 20 * PS)]), flop.Source(1), 1.7e-15, 1e-9,
                              flop.SEARCH_STEP, error_load=load)


# time step of the table transients

class Recording:
    """A session that keeps the load and largest time step of each transient and simulates nothing."""

    def __init__(self, job):
        self.job, self.vdd, self.steps, self.simulations, self.cpu = job, TT.vdd, {}, 0, 0.0

    def __enter__(self):
        return self

    def __exit__(self, *_):
        pass

    def store(self, level):
        pass

    def transient(self, name, clock, data, load, stop, step, error_load=None):
        self.steps[name, len(self.steps)] = (load if error_load is None else error_load, step)


def test_every_table_transient_resolves_the_output_edge(monkeypatch, tmp_path):
    sessions = []

    def session(job, **_):
        sessions.append(Recording(job))
        return sessions[-1]

    monkeypatch.setattr(flop, "Session", session)
    monkeypatch.setattr(edff, "delay_line", lambda session, slew: (900 * PS, 600 * PS))
    monkeypatch.setattr(edff, "raised", lambda *_: True)
    monkeypatch.setattr(edff, "holds", lambda *_: True)
    monkeypatch.setattr(measure, "output_edge", lambda *_: None)
    monkeypatch.setattr(flop, "quiet", lambda *_: None)
    monkeypatch.setattr(flop, "constraint", lambda *_: {})
    job = next(job for job in edff.plan_jobs(INFO, TT, tmp_path) if job.kind == "tables")
    edff.run(job, None)

    steps = sessions[0].steps
    assert len(steps) == 2 * len(plan.grid())
    for (name, _), (load, step) in steps.items():
        assert step <= plan.output_edge(load) / plan.STEPS_PER_EDGE * (1 + 1e-9), name


def test_table_step_follows_the_load_and_not_the_ramp():
    slow = plan.point("s4l0", plan.SLEWS[-1] * 1e-9, plan.LOADS[0] * 1e-12)
    fast = plan.point("s0l0", plan.SLEWS[0] * 1e-9, plan.LOADS[0] * 1e-12)
    assert slow.step == close(100 * PS, rel=1e-9)
    assert edff.table_step(slow) == edff.table_step(fast) == close(0.9 * PS, rel=1e-9)
    heavy = plan.point("s4l4", plan.SLEWS[-1] * 1e-9, plan.LOADS[-1] * 1e-12)
    assert edff.table_step(heavy) == close(36.6 * PS, rel=1e-9)


# assembly

def edge(delay, rising, charge=3.6e-15, energy=50e-15):
    return Edge(delay, delay / 4, energy, charge, rising)


def parts():
    grid = {(row, column): row * PS + column * 0.1 * PS for row, column in itertools.product(range(3), repeat=2)}
    points = list(itertools.product(range(5), repeat=2))
    tables = {"edges": {f"s{row}l{column}": (edge(300 * PS, True), edge(290 * PS, True)) for row, column in points},
              "err_edges": {f"s{row}l{column}": (edge(650 * PS + row * PS, True, energy=70e-15),
                                                 edge(630 * PS, True, energy=54e-15)) for row, column in points},
              "lines": {slew: (540 * PS + number * 10 * PS, 250 * PS + number * PS)
                        for number, slew in enumerate(plan.SLEWS)},
              "cpu": 50.0, "simulations": 60}
    tables["setup"] = {way: {key: 100 * PS + value for key, value in grid.items()} for way in ("rise", "fall")}
    found = {"tables": tables}
    for way in ("rise", "fall"):
        found[f"hold_{way}"] = {"constraint": {key: 500 * PS + value for key, value in grid.items()}, "cpu": 25.0,
                                "simulations": 50}
    pins = {"CLK": {"rise": [(3.0e-15, 20e-15, False)], "fall": [(-2.9e-15, 30e-15, False)]},
            "D": {"rise": [(2e-15, -1e-15, False)], "fall": [(-2e-15, 2e-15, False)]}}
    found["pulse_pins"] = {"error": {"high": [600 * PS] * 3, "low": [150 * PS] * 3},
                           "output": {"high": [None] * 3, "low": [170 * PS] * 3},
                           "widths": {"high": [660 * PS] * 3, "low": [170 * PS] * 3}, "pins": pins,
                           "leakage": [{"when": "!CLK&!D&!Q", "power": 1e-9}], "cpu": 80.0, "simulations": 120}
    return found


def test_result_has_both_arcs_and_the_delay_line():
    result = edff.assemble(INFO, TT, parts())
    assert (result["kind"], result["error"], result["outputs"]) == ("edff", "ERR", ["Q", "ERR"])
    q, err = result["arcs"]
    assert (q["output"], err["output"]) == ("Q", "ERR")
    assert err["type"] == "rising_edge" and err["related"] == "CLK"
    assert err["cell_rise"][3][0] == close(653 * PS, abs=1e-6 * PS)
    assert err["rise_power"][0][4] == close(70e-15 - plan.LOADS[4] * 1e-12 * 1.8 ** 2, rel=1e-9)
    assert err["fall_power"][0][4] == close(54e-15, rel=1e-9)
    assert result["delay_line"]["rise"] == [close(value * PS, abs=1e-6 * PS) for value in (540, 560, 570)]
    assert result["delay_line"]["fall"] == [close(value * PS, abs=1e-6 * PS) for value in (250, 252, 253)]
    assert result["min_pulse_width"] == {"high": [660 * PS] * 3, "low": [170 * PS] * 3}
    assert result["pulse_width_by_output"]["margin"] == edff.MARGIN
    assert result["cpu"] == close(180.0, rel=1e-12)
    assert result["constraints"][0]["fall_constraint"][1][2] == close(101.2 * PS, abs=1e-6 * PS)


def test_hold_table_comes_from_the_err_search():
    _, hold = edff.assemble(INFO, TT, parts())["constraints"]
    assert hold["type"] == "hold_rising"
    assert hold["rise_constraint"][2][1] == close(502.1 * PS, abs=1e-6 * PS)


def test_delay_line_that_is_no_delay_fails():
    found = parts()
    found["tables"]["lines"][0.12] = (-1e-12, 250 * PS)
    with pytest.raises(measure.MeasureError, match="Td of CLK's rise"):
        edff.assemble(INFO, TT, found)


def test_characterise_waits_for_the_holds_and_logs_td(monkeypatch, tmp_path):
    found, waited = parts(), []

    def run(job, wait):
        for need in edff.NEEDS.get(job.kind, ()):
            waited.append((job.kind, need, wait(need)["simulations"]))
        return found[job.kind]

    monkeypatch.setattr(edff, "run", run)
    lines = []
    results, failures = edff.characterise({"rs_edff_1": INFO}, [TT], {"rs_edff_1": DRAFT}, tmp_path, 2, lines.append)
    assert failures == []
    assert waited == [("pulse_pins", "hold_rise", 50), ("pulse_pins", "hold_fall", 50)]
    assert results["tt"]["rs_edff_1"]["kind"] == "edff"
    assert (tmp_path / "char" / "tt" / "rs_edff_1" / "result.json").is_file()
    assert lines[-1].startswith("[tt] rs_edff_1: 4 jobs, 280 transients, 180.0 CPU s (hold_rise 25.0, ")
    assert lines[-1].endswith("; Td 540/560/570 ps rising and 250/252/253 ps falling at CLK slews 10/120/430 ps")


def test_characterise_reports_a_failed_job(monkeypatch, tmp_path):
    def run(job, wait):
        if job.kind == "hold_fall":
            raise flop.SearchError("no boundary found to 1 ps within 40 simulations")
        return wait("hold_fall") if job.kind == "pulse_pins" else parts()[job.kind]

    monkeypatch.setattr(edff, "run", run)
    lines = []
    results, failures = edff.characterise({"rs_edff_1": INFO}, [TT], {"rs_edff_1": DRAFT}, tmp_path, 2, lines.append)
    assert results == {"tt": {}}
    assert failures == ["rs_edff_1 at tt: no boundary found to 1 ps within 40 simulations"]
    assert lines[-1] == "[tt] rs_edff_1: failed"
