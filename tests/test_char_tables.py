import itertools
import json
from pathlib import Path

import pytest

from figures import close
from rift.char import logic, measure, plan, tables
from rift.char.measure import Edge

CASES = Path(__file__).parent / "cases"


def pair(rise_delay, fall_delay, energy=1e-15, charge=4e-15):
    rise = Edge(rise_delay, 2 * rise_delay, energy, -charge, False)
    fall = Edge(fall_delay, 2 * fall_delay, energy / 10, charge, True)
    return rise, fall


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_slowest_state_for_each_edge(order):
    states = [pair(30e-12, 10e-12), pair(20e-12, 40e-12)][::order]
    rise, fall = tables.worst(states)
    assert (rise.delay, rise.slew) == (30e-12, 60e-12)
    assert (fall.delay, fall.slew) == (40e-12, 80e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_capacitance_takes_the_largest_state(order):
    measured = [{"s0l0": pair(1e-11, 1e-11, charge=3.6e-15)}, {"s0l0": pair(1e-11, 1e-11, charge=5.4e-15)}][::order]
    rise, fall = tables.capacitance(measured, 1.8)
    assert rise == close(3e-15, rel=1e-9)
    assert fall == close(3e-15, rel=1e-9)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_capacitance_just_past_its_tolerance_is_told_apart(edge):
    rise, fall = pair(1e-11, 1e-11, charge=5.4e-15)
    if edge == "rise":
        fall = Edge(fall.delay, fall.slew, fall.energy, fall.input_charge * (1 + 2e-9), True)
    else:
        rise = Edge(rise.delay, rise.slew, rise.energy, rise.input_charge * (1 + 2e-9), False)
    capacitance = dict(zip(("rise", "fall"), tables.capacitance([{"s0l0": (rise, fall)}], 1.8)))
    assert capacitance[edge] != close(3e-15, rel=1e-9)
    assert capacitance["fall" if edge == "rise" else "rise"] == close(3e-15, rel=1e-9)


def test_capacitance_of_a_wrong_sign_fails():
    rise, fall = pair(1e-11, 1e-11)
    measured = [{"s0l0": (rise, Edge(fall.delay, fall.slew, fall.energy, -fall.input_charge, True))}]
    with pytest.raises(measure.MeasureError, match="capacitance"):
        tables.capacitance(measured, 1.8)


def grid(rise_delay=20e-12, fall_delay=15e-12, energy=5e-15):
    return {f"s{row}l{column}": pair(rise_delay, fall_delay, energy=energy)
            for row, column in itertools.product(range(len(plan.SLEWS)), range(len(plan.LOADS)))}


def test_rise_energy_loses_the_load_charge():
    arc = logic.arcs({"Y": "!A"}, ["A"])[0]
    result = tables.arc_tables(arc, [grid()], 1.8)
    load = plan.LOADS[-1] * 1e-12
    assert result["rise_power"][0][-1] == close(5e-15 - load * 1.8 ** 2, rel=1e-9)
    assert result["fall_power"][0][-1] == close(5e-16, rel=1e-9)
    assert result["cell_rise"][2][3] == 20e-12
    assert result["fall_transition"][4][0] == 30e-12


@pytest.mark.parametrize("table", ["rise_power", "fall_power"])
def test_energy_just_past_its_tolerance_is_told_apart(table):
    load = plan.LOADS[-1] * 1e-12
    expected = {"rise_power": 5e-15 - load * 1.8 ** 2, "fall_power": 5e-16}[table]
    # the rise table is the difference of two larger terms, so its step is set from its own size
    step = {"rise_power": 2e-9 * abs(expected), "fall_power": 2e-9 * 5e-15}[table]
    arc = logic.arcs({"Y": "!A"}, ["A"])[0]
    result = tables.arc_tables(arc, [grid(energy=5e-15 + step)], 1.8)
    assert result[table][0][-1] != close(expected, rel=1e-9)


def test_zero_delay_fails():
    arc = logic.arcs({"Y": "!A"}, ["A"])[0]
    with pytest.raises(measure.MeasureError, match="cell_fall"):
        tables.arc_tables(arc, [grid(fall_delay=0.0)], 1.8)


def test_missing_point_fails():
    arc = logic.arcs({"Y": "!A"}, ["A"])[0]
    points = grid()
    del points["s3l1"]
    with pytest.raises(measure.MeasureError, match="s3l1"):
        tables.arc_tables(arc, [points], 1.8)


def test_result_round_trip(tmp_path):
    result = tables.load(CASES / "char_result_tt.json")
    tables.save(result, tmp_path / "result.json")
    assert tables.load(tmp_path / "result.json") == result


def test_garbled_result_fails(tmp_path):
    path = tmp_path / "result.json"
    path.write_text('{"generator": "rift.char", "cell": ')
    with pytest.raises(measure.MeasureError, match="not a characterisation result"):
        tables.load(path)


def test_result_without_leakage_fails(tmp_path):
    result = json.loads((CASES / "char_result_tt.json").read_text())
    del result["leakage"]
    path = tmp_path / "result.json"
    path.write_text(json.dumps(result))
    with pytest.raises(measure.MeasureError, match="no leakage"):
        tables.load(path)


def test_missing_result_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        tables.load(tmp_path / "result.json")
