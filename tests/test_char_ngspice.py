from pathlib import Path

import pytest

from figures import close
from rift.char import deck, plan, tables

CASES = Path(__file__).parent / "cases"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


@pytest.fixture(scope="module")
def first_point(tmp_path_factory):
    corner = deck.Corner("tt", "tt", 1.8, 25.0)
    job = plan.jobs("rs_inv_1", corner, PORTS, {"Y": "!A"}, tmp_path_factory.mktemp("ngspice"))[0]
    job.points = job.points[:1]
    deck.prepare(job, CASES / "char_inv_extracted.spice")
    assert deck.run(job) > 0
    rise, fall = tables.edges(job)["s0l0"]
    rise_capacitance, fall_capacitance = tables.capacitance([{"s0l0": (rise, fall)}], 1.8)
    return {"cell_rise": rise.delay, "cell_fall": fall.delay, "rise_transition": rise.slew,
            "fall_transition": fall.slew, "rise_power": rise.energy - job.points[0].load * 1.8 ** 2,
            "rise_capacitance": rise_capacitance, "fall_capacitance": fall_capacitance,
            "input_rising": (rise.input_rising, fall.input_rising)}


def expected():
    result = tables.load(CASES / "char_result_tt.json")
    arc = result["arcs"][0]
    figures = {name: arc[name][0][0] for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                                   "rise_power")}
    return figures | result["pins"]["A"]


# the committed result was measured on the same netlist, so 1 % leaves room for another machine's rounding
TOLERANCE = {"cell_rise": 0.01, "cell_fall": 0.01, "rise_transition": 0.01, "fall_transition": 0.01,
             "rise_power": 0.02, "rise_capacitance": 0.01, "fall_capacitance": 0.01}


@pytest.mark.parametrize("name", TOLERANCE)
def test_first_point_of_the_inverter_in_ngspice(first_point, name):
    assert first_point[name] == close(expected()[name], rel=TOLERANCE[name])
    assert first_point[name] != close(expected()[name] * (1 + 2 * TOLERANCE[name]), rel=TOLERANCE[name])


def test_input_falls_for_the_rising_output(first_point):
    assert first_point["input_rising"] == (False, True)
