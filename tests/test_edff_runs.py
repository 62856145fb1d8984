import importlib.util
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from figures import close

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

_spec = importlib.util.spec_from_file_location("edff_runs", ROOT / "benches" / "edff_runs.py")
runs = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(runs)

NETLIST = CASES / "char_edff_draft.spice"
RESULT = CASES / "char_edff_result_tt.json"
TT = runs.CORNERS["tt"]
PS = 1e-12
FS = 1e-15

# what ngspice -b prints for three measures, and for one that found no crossing
PRINTED = """
  Measurements for Transient Analysis

en_rise             =   1.75647e-09
err_rise            =  1.806180e+00 at=  3.343522e-09
delay               =  7.196466e-10 targ=  1.819647e-09 trig=  1.100000e-09
"""
FAILED = """
Error: measure  eq_rise  when(WHEN) : out of interval
 .meas tran eq_rise when v(xrise.eq)=0.9 rise=  last                        from=1n to=3n failed!
"""


@pytest.fixture(scope="module")
def result():
    return runs.load_result(RESULT, TT)


# measures

def test_measures_are_read_past_what_follows_them():
    found = runs.read_measures(PRINTED, ["en_rise", "err_rise", "delay"])
    assert found == {"en_rise": 1.75647e-09, "err_rise": 1.80618, "delay": 7.196466e-10}


def test_a_failed_measure_fails_even_when_not_asked_for():
    for names in (["en_rise", "eq_rise"], ["en_rise"]):
        with pytest.raises(runs.RunError, match="measure eq_rise failed"):
            runs.read_measures(PRINTED + FAILED, names)


def test_an_optional_measure_that_failed_is_none():
    found = runs.read_measures(PRINTED + FAILED, ["en_rise", "eq_rise"], optional=["eq_rise"])
    assert found == {"en_rise": 1.75647e-09, "eq_rise": None}
    with pytest.raises(runs.RunError, match="measure eq_rise failed"):
        runs.required(found, "eq_rise")


def test_a_missing_measure_fails():
    with pytest.raises(runs.RunError, match="no value for sb_rise"):
        runs.read_measures(PRINTED, ["en_rise", "sb_rise"])
    with pytest.raises(runs.RunError, match="no value for en_rise"):
        runs.read_measures("", ["en_rise"])


@pytest.mark.parametrize("value", ["1.2.3e-9", "nan", "inf", "failed", "", "1e-9V"])
def test_a_garbled_value_fails(value):
    with pytest.raises(runs.RunError, match="en_rise"):
        runs.read_measures(f"en_rise = {value}\n", ["en_rise"])


def test_a_measure_printed_twice_fails():
    with pytest.raises(runs.RunError, match="printed 2 times"):
        runs.read_measures(PRINTED + "en_rise = 1e-9\n", ["en_rise"])


def test_an_ngspice_error_fails():
    text = PRINTED + "Error: could not find a valid modelname\n"
    with pytest.raises(runs.RunError, match="valid modelname"):
        runs.read_measures(text, ["en_rise"])


# judgement

def test_the_later_settle_is_taken_in_either_order():
    assert runs.later(300 * PS, 400 * PS) == 400 * PS
    assert runs.later(400 * PS, 300 * PS) == 400 * PS
    assert runs.margin(800 * PS, 350 * PS, 420 * PS) == close(380 * PS, rel=1e-9)
    assert runs.margin(800 * PS, 420 * PS, 350 * PS) == close(380 * PS, rel=1e-9)


def test_a_margin_just_past_zero_fails():
    assert runs.positive(runs.margin(500 * PS, 300 * PS, 500 * PS - FS))
    assert not runs.positive(runs.margin(500 * PS, 300 * PS, 500 * PS))
    assert not runs.positive(runs.margin(500 * PS, 500 * PS + FS, 300 * PS))


def test_the_least_margin_is_taken_in_either_order():
    assert runs.least({"rise": 391 * PS, "fall": 12 * PS}) == ("fall", 12 * PS)
    assert runs.least({"rise": 12 * PS, "fall": 391 * PS}) == ("rise", 12 * PS)
    with pytest.raises(runs.RunError):
        runs.least({})


def test_levels_just_past_each_limit():
    vdd = TT.vdd
    assert runs.high(0.9 * vdd, vdd) and not runs.high(0.9 * vdd - 1e-6, vdd)
    assert runs.low(0.1 * vdd, vdd) and not runs.low(0.1 * vdd + 1e-6, vdd)


@pytest.mark.parametrize("table, inside, outside", [(100 * PS, 5 * PS, 5.1 * PS), (20 * PS, 2 * PS, 2.1 * PS)])
def test_agreement_within_five_percent_or_two_ps(table, inside, outside):
    for sign in (1, -1):
        assert runs.agrees(table + sign * inside, table)
        assert not runs.agrees(table + sign * outside, table)


def test_d_ahead_of_or_after_the_edge_reads_plainly():
    assert runs.placed(89 * PS) == "89 ps before the edge"
    assert runs.placed(-19 * PS) == "19 ps after the edge"


# result

def holds(values):
    table = [[value, 0.0, 0.0] for value in values]
    return {"constraints": [{"type": "hold_rising", "rise_constraint": table, "fall_constraint": table}]}


def test_the_latest_hold_is_taken_in_either_order():
    assert runs.latest_hold(holds([400 * PS, 500 * PS, 450 * PS]), "rise", 0) == (1, 500 * PS)
    assert runs.latest_hold(holds([500 * PS, 400 * PS, 450 * PS]), "rise", 0) == (0, 500 * PS)


def test_the_draft_result_reads(result):
    assert runs.column(result, 0.43) == 2
    assert runs.constraint(result, "setup", "fall", 2, 2) == close(110.63 * PS, abs=0.01 * PS)
    with pytest.raises(runs.RunError, match="no clock constraint slew of 1.5 ns"):
        runs.column(result, 1.5)


def test_a_result_of_another_corner_fails(tmp_path):
    with pytest.raises(runs.RunError, match="corner 'tt', not ss"):
        runs.load_result(RESULT, runs.CORNERS["ss"])
    other = json.loads(RESULT.read_text())
    other["conditions"]["vdd"] = 1.6
    path = tmp_path / "result.json"
    path.write_text(json.dumps(other))
    with pytest.raises(runs.RunError, match="1.6 V"):
        runs.load_result(path, TT)


def test_a_missing_or_garbled_result_fails(tmp_path):
    with pytest.raises(runs.RunError, match="cannot read"):
        runs.load_result(tmp_path / "none.json", TT)
    (tmp_path / "garbled.json").write_text('{"cell": "rs_edff_1", ')
    with pytest.raises(runs.RunError, match="not a characterisation result"):
        runs.load_result(tmp_path / "garbled.json", TT)
    with pytest.raises(runs.RunError, match="1 hold_rising groups|no hold"):
        runs.latest_hold({"constraints": [{"type": "hold_rising", "rise_constraint": [[1e-10]]}]}, "rise", 0)


@pytest.mark.parametrize("value", [None, "5e-10", True, float("nan")])
def test_an_entry_that_is_no_number_fails(value):
    with pytest.raises(runs.RunError, match="not a number"):
        runs.entry({"delay_line": {"rise": [value]}}, ("delay_line", "rise", 0), "Td")


def test_a_netlist_without_err_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST.read_text().replace(" Q ERR\n", " Q\n", 1))
    with pytest.raises(runs.RunError, match="no port ERR"):
        runs.ports(path, runs.CELL)
    with pytest.raises(runs.RunError, match="not found"):
        runs.ports(tmp_path / "none.spice", runs.CELL)


# Liberty

def table(values):
    rows = ", \\\n".join('"' + ", ".join(f"{value:g}" for value in row) + '"' for row in values)
    return f"values ( \\\n{rows} \\\n);"


def liberty_text(entry=lambda output, way, row, column: (10 * row + column) * 1e-3):
    """A library of rs_edff_1 alone, each transition table with entries that tell its row, column, pin and edge."""
    slews, loads = runs.plan.SLEWS, runs.plan.LOADS
    pins = []
    for output in ("Q", "ERR"):
        groups = []
        for way in ("rise", "fall"):
            values = [[entry(output, way, row, column) for column in range(len(loads))] for row in range(len(slews))]
            groups.append(f"      {way}_transition (delay_template) {{\n        {table(values)}\n      }}")
        pins.append(f"    pin ({output}) {{\n      direction : output;\n    timing () {{\n"
                    f"      related_pin : \"CLK\";\n      timing_type : rising_edge;\n" + "\n".join(groups)
                    + "\n    }\n    }")
    return (f"library (rift_tt) {{\n  time_unit : \"1ns\";\n  capacitive_load_unit (1, pf);\n"
            f"  lu_table_template (delay_template) {{\n"
            f"    index_1 (\"{', '.join(f'{value:g}' for value in slews)}\");\n"
            f"    index_2 (\"{', '.join(f'{value:g}' for value in loads)}\");\n  }}\n"
            f"  cell (rs_edff_1) {{\n" + "\n".join(pins) + "\n  }\n}\n")


def written(tmp_path, text, name="rift_tt.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_liberty_entry_is_read_at_its_row_and_column(tmp_path):
    path = written(tmp_path, liberty_text())
    assert runs.liberty_entry(path, runs.CELL, "Q", "rise_transition", 1.5, 0.0005) == close(40e-12, rel=1e-9)
    assert runs.liberty_entry(path, runs.CELL, "Q", "rise_transition", 0.01, 0.06) == close(4e-12, rel=1e-9)
    assert runs.liberty_entry(path, runs.CELL, "ERR", "fall_transition", 0.43, 0.0017) == close(31e-12, rel=1e-9)


def test_liberty_entry_keeps_pins_and_edges_apart(tmp_path):
    marks = {("Q", "rise"): 1, ("Q", "fall"): 2, ("ERR", "rise"): 3, ("ERR", "fall"): 4}
    path = written(tmp_path, liberty_text(lambda output, way, row, column: marks[output, way] * 1e-3))
    for (output, way), mark in marks.items():
        found = runs.liberty_entry(path, runs.CELL, output, f"{way}_transition", 1.5, 0.0005)
        assert found == close(mark * 1e-12, rel=1e-9)


def test_the_shipped_liberty_files_read():
    for corner in ("tt", "ss"):
        found = runs.liberty_entry(runs.LIBRARY / f"rift_{corner}.lib", runs.CELL, "ERR", "rise_transition", 1.5,
                                   0.0005)
        assert 10e-12 < found < 200e-12


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('time_unit : "1ns"', 'time_unit : "1ps"'), "not in ns"),
    (lambda text: text.replace("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, ff)"), "not in ns"),
    (lambda text: text.replace("cell (rs_edff_1)", "cell (rs_dff_1)"), "no group cell \\(rs_edff_1\\)"),
    (lambda text: text.replace("pin (ERR)", "pin (E)"), "no group pin \\(ERR\\)"),
    (lambda text: text.replace("rising_edge", "falling_edge"), "0 rising_edge arcs from CLK"),
    (lambda text: text.replace("fall_transition", "fall_slew"), "no fall_transition table"),
    (lambda text: text.replace("0.04, 0.041", "0.04, x"), "not numbers"),
    (lambda text: text.replace(', 0.044"', '"'), "is not 5 by 5"),
    (lambda text: text.replace("1.5\"", "1.4\""), "no entry at 1.5 ns"),
    (lambda text: text.replace("index_1", "index_one"), "has no index"),
    (lambda text: text[:-3], "is not closed"),
    (lambda text: "", "no library group"),
])
def test_a_garbled_liberty_file_fails(tmp_path, change, message):
    path = written(tmp_path, change(liberty_text()))
    with pytest.raises(runs.RunError, match=message):
        runs.liberty_entry(path, runs.CELL, "ERR", "fall_transition", 1.5, 0.0005)


def test_a_missing_liberty_file_fails(tmp_path):
    with pytest.raises(runs.RunError, match="cannot read"):
        runs.liberty_entry(tmp_path / "none.lib", runs.CELL, "Q", "rise_transition", 1.5, 0.0005)


# transitions

def measured(**changes):
    """Measures of the four output edges drawn by hand: Q rises over 42 ps and falls over 34 ps, ERR rises over
    37 ps and falls over 39 ps, each with its 20 % crossing first in time where it rises."""
    found = {"Q_rise_lower": 4.000e-9, "Q_rise_upper": 4.042e-9, "Q_rise_end": 1.8,
             "Q_fall_upper": 9.000e-9, "Q_fall_lower": 9.034e-9, "Q_fall_end": 0.0,
             "ERR_rise_lower": 15.000e-9, "ERR_rise_upper": 15.037e-9, "ERR_rise_end": 1.79,
             "ERR_fall_upper": 21.000e-9, "ERR_fall_lower": 21.039e-9, "ERR_fall_end": 0.01}
    return found | changes


def test_slopes_run_from_twenty_to_eighty_percent_in_either_sense():
    found = runs.slopes(measured(), TT.vdd)
    for key, value in {("Q", "rise"): 42, ("Q", "fall"): 34, ("ERR", "rise"): 37, ("ERR", "fall"): 39}.items():
        assert found[key] == close(value * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("name, level", [("Q_rise_end", 0.9 * 1.8 - 1e-6), ("ERR_fall_end", 0.1 * 1.8 + 1e-6)])
def test_an_edge_that_ends_short_of_its_rail_fails(name, level):
    with pytest.raises(runs.RunError, match="did not"):
        runs.slopes(measured(**{name: level}), TT.vdd)
    edge = name.rsplit("_", 1)[0]
    runs.slopes(measured(**{name: 0.9 * 1.8 if "rise" in edge else 0.1 * 1.8}), TT.vdd)


def test_a_missing_transitions_measure_fails(tmp_path):
    text = "\n".join(f"{name} = {value}" for name, value in measured().items() if name != "ERR_fall_lower")
    with pytest.raises(runs.RunError, match="no value for ERR_fall_lower"):
        runs.read_measures(text, list(measured()))


# decks

def test_a_part_on_a_shared_clock_adds_no_source():
    order = runs.ports(CASES / "char_dff_extracted.spice", runs.FLOP)
    part = runs.Part("flop", runs.FLOP, loads={"Q": 1e-15}, nets={"CLK": "clk_cell", "D": "err_cell"})
    lines, conditions = runs.part_lines(part, order, TT.vdd)
    assert lines[0] == "xflop clk_cell err_cell vgnd vnb vpb vpwr q_flop rs_dff_1"
    assert not any(line.startswith("v") for line in lines)
    assert conditions == ["v(xflop.s)=0"]


def test_parts_open_with_a_clock_cycle_that_stores_their_value():
    clock = runs.flop.Source(0, [(runs.START, 1e-10)])
    data = runs.flop.Source(1, [(runs.START + 1e-10, 1e-10)])
    opened_clock, opened_data = runs.opened(runs.Part("rise", runs.CELL, clock, data, stored=0))
    assert len(opened_clock.edges) == 3 and opened_clock.edges[2] == clock.edges[0]
    # D holds the stored 0 through the opening edge, then moves to the 1 that the run starts D at
    assert opened_data.initial == 0 and len(opened_data.edges) == 2 and opened_data.edges[1] == data.edges[0]
    assert opened_clock.edges[1][0] < opened_data.edges[0][0] < runs.START


@pytest.mark.parametrize("pin", ["CLK", "D"])
def test_an_edge_inside_the_opening_cycle_fails(pin):
    early = runs.OPENING - 1e-12 + 0.5e-10
    edges = {name: [(early if name == pin else runs.START, 1e-10)] for name in ("CLK", "D")}
    part = runs.Part("rise", runs.CELL, runs.flop.Source(0, edges["CLK"]), runs.flop.Source(0, edges["D"]))
    with pytest.raises(runs.RunError, match=f"{pin} moves at .* inside the opening clock cycle"):
        runs.opened(part)


def test_a_part_with_a_clock_and_no_data_fails():
    part = runs.Part("rise", runs.CELL, runs.flop.Source(0, [(runs.START, 1e-10)]))
    with pytest.raises(runs.RunError, match="a CLK source without a D source"):
        runs.part_lines(part, runs.ports(NETLIST, runs.CELL), 1.8)


def test_the_error_latch_starts_low():
    source = runs.flop.Source(0, [(runs.START, 1e-10)])
    _, conditions = runs.part_lines(runs.Part("rise", runs.CELL, source, source), runs.ports(NETLIST, runs.CELL), 1.8)
    assert conditions == ["v(xrise.s)=0", "v(xrise.l)=1.8"]


# command line

def test_a_missing_netlist_fails_the_run(capsys, tmp_path):
    status = runs.main([str(tmp_path / "none.spice"), str(RESULT), "--corner", "tt", "--run", "setup_margin",
                        "--folder", str(tmp_path)])
    assert status == 1
    assert capsys.readouterr().out.startswith("R4 tt: netlist ")


def test_a_garbled_result_exits_non_zero(tmp_path):
    (tmp_path / "result.json").write_text("[]")
    assert runs.main([str(NETLIST), str(tmp_path / "result.json"), "--corner", "tt"]) == 1


# ngspice

def test_setup_margin_and_high_pulse_on_the_draft_at_tt(result, tmp_path):
    with ThreadPoolExecutor(max_workers=2) as pool:
        margin = pool.submit(runs.setup_margin, NETLIST, result, TT, tmp_path / "margin")
        pulse = pool.submit(runs.high_pulse, NETLIST, result, TT, tmp_path / "pulse")
        margin, pulse = margin.result(), pulse.result()

    # at the 0.43 ns clock of the setup's column the draft takes both D edges, and EN opens long after the
    # comparator has settled
    assert margin.values["missed"] == []
    assert min(margin.values["margin"].values()) > 100 * PS
    assert margin.passed

    assert pulse.passed
    for way in runs.WAYS:
        assert runs.high(pulse.values[f"after_{way}"], TT.vdd) and runs.high(pulse.values[f"next_{way}"], TT.vdd)
        assert runs.low(pulse.values[f"lost_{way}"], TT.vdd)


def test_clock_to_err_on_the_schematic_agrees_with_the_characteriser(tmp_path):
    schematic = ROOT / "cells" / "rs_edff_1.spice"
    info = {"cell": runs.CELL, "kind": "edff", "inputs": ["CLK", "D"], "outputs": ["Q", "ERR"],
            "function": {"Q": "D"}, "clock": "CLK", "error": "ERR", "stored": runs.stored(runs.CELL),
            "ports": runs.ports(schematic, runs.CELL), "width": 1.0, "height": 3.33, "area": 3.33}
    job = runs.edff.plan_jobs(info, TT, tmp_path / "char")[2]
    runs.flop.prepare(job, schematic, runs.edff.deck_lines(job))
    slew = runs.plan.SLEWS[runs.POINT[0]]
    name = f"s{runs.POINT[0]}l{runs.POINT[1]}"
    with runs.flop.Session(job, options=runs.edff.SESSION_OPTIONS, prime=runs.edff.PRIME) as session:
        lines = {slew: runs.edff.delay_line(session, slew)}
        point = [point for point in runs.plan.grid() if point.name == name]
        rise, fall = runs.edff.clock_to_err(session, lines, point)[name]

    # a result that holds only what the run reads, with the characteriser's figures at the run's point
    size = (len(runs.plan.SLEWS), len(runs.plan.LOADS))
    tables = {way: [[0.0] * size[1] for _ in range(size[0])] for way in ("cell_rise", "cell_fall")}
    tables["cell_rise"][runs.POINT[0]][runs.POINT[1]] = rise.delay
    tables["cell_fall"][runs.POINT[0]][runs.POINT[1]] = fall.delay
    result = {"constraint_slews": {"clock": [slew * 1e-9]},
              "delay_line": {"rise": [lines[slew][0]], "fall": [lines[slew][1]]},
              "arcs": [{"output": "ERR", **tables}]}
    outcome = runs.clock_to_err(schematic, result, TT, tmp_path / "run")
    assert outcome.passed, outcome.figures
    for way, edge in (("rise", rise), ("fall", fall)):
        assert outcome.values["delay"][way] == close(edge.delay, abs=2 * PS)
