from pathlib import Path

import pytest

from rift.char import deck, plan, tables

CASES = Path(__file__).parent / "cases"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_one_point_of_the_inverter_in_ngspice(tmp_path):
    corner = deck.Corner("tt", "tt", 1.8, 25.0)
    job = plan.jobs("rs_inv_1", corner, PORTS, {"Y": "!A"}, tmp_path)[0]
    job.points = job.points[:1]
    deck.prepare(job, CASES / "char_inv_extracted.spice")
    assert deck.run(job) > 0

    rise, fall = tables.edges(job)["s0l0"]
    expected = tables.load(CASES / "char_result_tt.json")["arcs"][0]
    assert rise.delay == pytest.approx(expected["cell_rise"][0][0], rel=0.01)
    assert fall.delay == pytest.approx(expected["cell_fall"][0][0], rel=0.01)
    assert rise.slew == pytest.approx(expected["rise_transition"][0][0], rel=0.01)
    assert not rise.input_rising and fall.input_rising
    assert 1e-15 < fall.input_charge / 1.8 < 5e-15
