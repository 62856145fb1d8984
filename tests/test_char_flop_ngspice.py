import itertools
import math
import re
from pathlib import Path

import pytest

from figures import close
from rift import tools
from rift.char import deck, flop, measure, plan, tables

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "char_dff_extracted.spice"
PS = 1e-12
TT = deck.Corner("tt", "tt", 1.8, 25.0)
INFO = {"cell": "rs_dff_1", "kind": "flop", "inputs": ["CLK", "D"], "outputs": ["Q"], "function": {"Q": "D"},
        "clock": "CLK", "stored": ("S", "Q"), "ports": ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"],
        "width": 8.16, "height": 3.33, "area": 27.1728}
KEYS = {"cell", "corner", "kind", "conditions", "ports", "inputs", "outputs", "clock", "data", "function", "width",
        "height", "area", "slews", "loads", "thresholds", "max_transition", "arcs", "constraint_slews",
        "constraints", "min_pulse_width", "pins", "pin_power", "leakage", "cpu"}
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    build = tmp_path_factory.mktemp("flop")
    lines = []
    results, failures = flop.characterise({"rs_dff_1": INFO}, [TT], {"rs_dff_1": NETLIST}, build, 4, lines.append)
    assert failures == []
    saved = tables.load(build / "char" / "tt" / "rs_dff_1" / "result.json")
    assert saved["cpu"] == results["tt"]["rs_dff_1"]["cpu"]
    return results["tt"]["rs_dff_1"]


def committed(corner):
    return tables.load(CASES / f"char_dff_result_{corner}.json")


@pytest.fixture(params=["fresh", "tt", "ss"])
def result(request):
    if request.param == "fresh":
        return request.getfixturevalue("fresh")
    return committed(request.param)


def grid(table, rows, columns):
    return len(table) == rows and all(len(row) == columns for row in table)


# schema

def test_result_has_every_key(result):
    assert set(result) - {"generator"} == KEYS
    assert (result["kind"], result["clock"], result["data"], result["function"]) == ("flop", "CLK", "D", {"Q": "D"})
    assert set(result["conditions"]) == {"process", "vdd", "temp"}
    assert result["thresholds"] == plan.THRESHOLDS
    assert result["cpu"] > 0


def test_index_values_are_in_seconds_and_farads(result):
    assert result["slews"] == [value * 1e-9 for value in plan.SLEWS]
    assert result["loads"] == [value * 1e-12 for value in plan.LOADS]
    assert result["max_transition"] == plan.MAX_TRANSITION * 1e-9
    assert result["constraint_slews"] == {"data": [value * 1e-9 for value in flop.CONSTRAINT_SLEWS],
                                          "clock": [value * 1e-9 for value in flop.CONSTRAINT_SLEWS]}


def test_clock_to_q_arc_has_every_table_with_positive_delays(result):
    [arc] = result["arcs"]
    assert {key: arc[key] for key in ("related", "output", "sense", "type")} == {
        "related": "CLK", "output": "Q", "sense": "non_unate", "type": "rising_edge"}
    for name in TABLES:
        assert grid(arc[name], len(plan.SLEWS), len(plan.LOADS)), name
    for name in TABLES[:4]:
        assert min(itertools.chain(*arc[name])) > 0, name


def test_delay_grows_with_the_load(result):
    arc = result["arcs"][0]
    for name in ("cell_rise", "cell_fall"):
        for row in arc[name]:
            assert row == sorted(row), name


def test_constraints_are_setup_then_hold_of_d_against_clk(result):
    setup, hold = result["constraints"]
    assert [(part["related"], part["pin"], part["type"]) for part in (setup, hold)] == [
        ("CLK", "D", "setup_rising"), ("CLK", "D", "hold_rising")]
    for part in (setup, hold):
        for name in ("rise_constraint", "fall_constraint"):
            assert grid(part[name], 3, 3)
            assert all(math.isfinite(value) for value in itertools.chain(*part[name]))


def test_setup_and_hold_leave_a_window_at_each_point(result):
    setup, hold = result["constraints"]
    for name in ("rise_constraint", "fall_constraint"):
        for row, column in itertools.product(range(3), repeat=2):
            assert setup[name][row][column] + hold[name][row][column] > 0, (name, row, column)


def test_pulse_widths_are_positive_and_grow_with_the_clock_slew(result):
    assert set(result["min_pulse_width"]) == {"high", "low"}
    for widths in result["min_pulse_width"].values():
        assert len(widths) == len(result["constraint_slews"]["clock"])
        assert 0 < widths[0] <= widths[1] <= widths[2]


def test_pins_have_capacitance_and_energy(result):
    assert set(result["pins"]) == set(result["pin_power"]) == {"CLK", "D"}
    for pin in ("CLK", "D"):
        assert set(result["pins"][pin]) == {"rise_capacitance", "fall_capacitance"}
        assert 0.1e-15 < min(result["pins"][pin].values())
        assert max(result["pins"][pin].values()) < 20e-15
        assert set(result["pin_power"][pin]) == {"rise", "fall"}
        assert all(math.isfinite(value) for value in result["pin_power"][pin].values())


def test_leakage_in_each_state_of_clk_d_and_q(result):
    expected = {"&".join(name if level else f"!{name}" for name, level in zip(("CLK", "D", "Q"), levels))
                for levels in itertools.product((0, 1), repeat=3)}
    assert {state["when"] for state in result["leakage"]} == expected
    assert len(result["leakage"]) == 8
    assert min(state["power"] for state in result["leakage"]) > 0


def test_slow_corner_is_slower():
    typical, slow = committed("tt"), committed("ss")
    assert slow["arcs"][0]["cell_rise"][2][2] > typical["arcs"][0]["cell_rise"][2][2]
    assert slow["min_pulse_width"]["high"][1] > typical["min_pulse_width"]["high"][1]


# a fresh run against the committed one: the same netlist, so only another machine's rounding differs

def test_fresh_run_matches_the_committed_result(fresh):
    expected = committed("tt")
    for name in ("cell_rise", "cell_fall"):
        assert fresh["arcs"][0][name][2][2] == close(expected["arcs"][0][name][2][2], rel=0.01)
    for number, name in itertools.product(range(2), ("rise_constraint", "fall_constraint")):
        assert fresh["constraints"][number][name][1][1] == close(expected["constraints"][number][name][1][1], abs=2 * PS)
    for phase, column in itertools.product(("high", "low"), range(3)):
        assert fresh["min_pulse_width"][phase][column] == close(expected["min_pulse_width"][phase][column], abs=2 * PS)
    for pin in ("CLK", "D"):
        assert fresh["pins"][pin]["rise_capacitance"] == close(expected["pins"][pin]["rise_capacitance"], rel=0.01)


# setup against a plain sweep of the D edge after two full clock cycles, in a deck of its own measured by
# ngspice's own meas

SWEEP = CASES / "dff_setup_sweep.sp"
# the sweep runs this far (ps) either side of the characteriser's setup
SPAN = 8
SWEPT = re.compile(r"^sep (\S+) delay (\S+) final (\S+)$", re.M)


def swept(folder, rising, near):
    """The least separation (s) on a 1 ps grid from which every later one passes: Q ends within 10 % of D's new
    level and CLK to Q is within 10 % of that with D 0.8 ns ahead."""
    first, last = round(near / PS) - SPAN, round(near / PS) + SPAN
    text = SWEEP.read_text()
    for token, value in (("@MODELS@", deck.models("tt").split('"')[1]), ("@START@", "0" if rising else "1.8"),
                         ("@END@", "1.8" if rising else "0"), ("@FIRST@", f"{first}e-12"), ("@LAST@", f"{last}e-12")):
        text = text.replace(token, value)
    (folder / ".spiceinit").write_text(deck.SPICEINIT)
    (folder / "cell.spice").write_text(NETLIST.read_text())
    (folder / "sweep.sp").write_text(text)
    tools.run_logged(["ngspice", "-b", "sweep.sp"], folder, folder / "sweep.log")
    rows = [tuple(float(value) for value in found) for found in SWEPT.findall((folder / "sweep.log").read_text())]
    assert len(rows) == 2 + last - first
    (_, reference, _), rows = rows[0], rows[1:]
    level = TT.vdd if rising else 0.0
    passing = [abs(final - level) <= flop.CAPTURED * TT.vdd and 0 < delay <= 1.1 * reference
               for _, delay, final in rows]

    # the sweep must hold the edge: it fails at its start, passes at its end, and changes once
    assert not passing[0] and passing[-1]
    assert sum(first != second for first, second in zip(passing, passing[1:])) == 1
    return rows[passing.index(True)][0]


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_setup_agrees_with_a_plain_sweep_after_two_clock_cycles(fresh, tmp_path, rising):
    found = fresh["constraints"][0]["rise_constraint" if rising else "fall_constraint"][1][1]
    assert found == close(swept(tmp_path, rising, found), abs=1 * PS)
