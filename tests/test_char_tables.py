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
    result = tables.arc_tables(arc, [({}, grid())], 1.8)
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
    result = tables.arc_tables(arc, [({}, grid(energy=5e-15 + step))], 1.8)
    assert result[table][0][-1] != close(expected, rel=1e-9)


def test_zero_delay_fails():
    arc = logic.arcs({"Y": "!A"}, ["A"])[0]
    with pytest.raises(measure.MeasureError, match="cell_fall"):
        tables.arc_tables(arc, [({}, grid(fall_delay=0.0))], 1.8)


def xor_states():
    """The two side states of A in X = A ^ B, each slower on one edge."""
    return [({"B": 0}, grid(20e-12, 15e-12, energy=5e-15)), ({"B": 1}, grid(30e-12, 10e-12, energy=8e-15))]


@pytest.mark.parametrize("order", [1, -1])
def test_each_xor_group_takes_its_own_state(order):
    arcs = logic.arcs({"X": "A ^ B"}, ["A", "B"], split=True)[:2]
    low, high = (tables.arc_tables(arc, xor_states()[::order], 1.8) for arc in arcs)
    assert (low["cell_rise"][4][4], low["cell_fall"][4][4], low["fall_power"][4][4]) == (20e-12, 15e-12, 5e-15 / 10)
    assert (high["cell_rise"][4][4], high["cell_fall"][4][4], high["fall_power"][4][4]) == (30e-12, 10e-12, 8e-15 / 10)


def test_tables_do_not_depend_on_the_order_of_the_states():
    for arc in logic.arcs({"X": "A ^ B"}, ["A", "B"], split=True)[:2]:
        assert tables.arc_tables(arc, xor_states(), 1.8) == tables.arc_tables(arc, xor_states()[::-1], 1.8)
    arc = logic.arcs({"Y": "!(A & (B | C))"}, ["A", "B", "C"])[0]
    delays = (10e-12, 30e-12, 20e-12)
    states = [(side, grid(delay, 40e-12 - delay, energy=delay * 1e-3)) for side, delay in zip(arc.sides, delays)]
    first = tables.arc_tables(arc, states, 1.8)
    for order in itertools.permutations(states):
        assert tables.arc_tables(arc, list(order), 1.8) == first
    assert (first["cell_rise"][0][0], first["cell_fall"][0][0]) == (30e-12, 30e-12)


@pytest.mark.parametrize("kept", [0, 1])
def test_missing_side_state_fails_naming_it(kept):
    arcs = logic.arcs({"X": "A ^ B"}, ["A", "B"], split=True)[:2]
    missing = arcs[1 - kept]
    tables.arc_tables(arcs[kept], [xor_states()[kept]], 1.8)
    message = rf"^arc A to X when {missing.when}: side state {missing.when} is missing from the results$"
    with pytest.raises(measure.MeasureError, match=message):
        tables.arc_tables(missing, [xor_states()[kept]], 1.8)


def test_missing_state_of_a_unate_arc_fails():
    arc = logic.arcs({"Y": "!(A & (B | C))"}, ["A", "B", "C"])[0]
    states = [(side, grid()) for side in arc.sides[:2]]
    with pytest.raises(measure.MeasureError, match=r"^arc A to Y: side state B&C is missing"):
        tables.arc_tables(arc, states, 1.8)


def test_missing_point_fails():
    arc = logic.arcs({"Y": "!A"}, ["A"])[0]
    points = grid()
    del points["s3l1"]
    with pytest.raises(measure.MeasureError, match="s3l1"):
        tables.arc_tables(arc, [({}, points)], 1.8)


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
