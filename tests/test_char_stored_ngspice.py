from pathlib import Path

import pytest

from rift.char import deck, flop, measure

CASES = Path(__file__).parent / "cases"
TT = deck.Corner("tt", "tt", 1.8, 25.0)
INFO = {"cell": "rs_dff_1", "kind": "flop", "inputs": ["CLK", "D"], "outputs": ["Q"], "function": {"Q": "D"},
        "clock": "CLK", "ports": ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"],
        "width": 8.16, "height": 3.33, "area": 27.1728}
# the stand-in drives Q from S, so S holds !Q; rs_dff_1 drives Q from SB, so S holds Q
CELLS = {"stand_in": (CASES / "char_dff_q_from_s.spice", ("S", False)),
         "rs_dff_1": (CASES / "char_dff_extracted.spice", ("S", True))}


def start_of_q(session):
    """Q (V) at the start of a transient, before the opening clock cycle has any edge."""
    text = session.send(["tran 1p 20p", "meas tran qstart find v(q) at=2p", "destroy all"])
    found = [line.split("=")[1] for line in text.splitlines() if line.strip().startswith("qstart")]
    if len(found) != 1:
        raise measure.MeasureError(f"no value of qstart in {text!r}")
    return float(found[0])


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("level", [0, 1])
def test_a_run_starts_at_each_stored_value(tmp_path, cell, level):
    netlist, stored = CELLS[cell]
    job = flop.plan_jobs(INFO | {"stored": stored}, TT, tmp_path)[0]
    flop.prepare(job, netlist)
    with flop.Session(job) as session:
        session.store(level)
        assert abs(start_of_q(session) - level * TT.vdd) < 0.1 * TT.vdd

        # through the opening cycle Q keeps the value, and the measured part starts with it
        waves = session.transient("quiet", flop.Source(0), flop.Source(level), 1.7e-15, 0.5e-9, flop.SEARCH_STEP)
        measure.settled(waves, "v(q)", level * TT.vdd, TT.vdd, 0.0)
        measure.settled(waves, "v(q)", level * TT.vdd, TT.vdd, 0.5e-9)


@pytest.mark.parametrize("level", [0, 1])
def test_a_stored_node_of_the_wrong_sense_starts_q_at_the_other_value(tmp_path, level):
    netlist, (node, holds_q) = CELLS["stand_in"]
    job = flop.plan_jobs(INFO | {"stored": (node, not holds_q)}, TT, tmp_path)[0]
    flop.prepare(job, netlist)
    with flop.Session(job) as session:
        session.store(level)
        assert abs(start_of_q(session) - (1 - level) * TT.vdd) < 0.1 * TT.vdd
