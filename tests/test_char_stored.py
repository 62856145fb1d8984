from pathlib import Path
from types import SimpleNamespace

import pytest

from figures import close
from rift import char
from rift.char import CharError, deck, flop, plan

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
TT = deck.Corner("tt", "tt", 1.8, 25.0)
INFO = {"cell": "rs_dff_1", "kind": "flop", "inputs": ["CLK", "D"], "outputs": ["Q"], "function": {"Q": "D"},
        "clock": "CLK", "stored": ("S", "Q"), "ports": ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"],
        "width": 8.16, "height": 3.33, "area": 27.1728}
SCHEMATIC = SimpleNamespace(devices=[SimpleNamespace(drain="S", gate="CLKP", source="MB"),
                                     SimpleNamespace(drain="SB", gate="S", source="VGND")])


# the stored node from the recipe

@pytest.mark.parametrize("stored, found", [(("S", "Q"), ("S", True)), (("SB", "!Q"), ("SB", False))])
def test_stored_node_and_its_sense(stored, found):
    assert char.stored_node("rs_dff_1", {"stored": stored}, SCHEMATIC, {"Q": "D"}) == found


@pytest.mark.parametrize("stored, message", [
    (None, "gives stored None"), ("S", "gives stored 'S'"), (("S",), "gives stored"), (("S", "Q", "x"), "gives stored"),
    (("S", 1), "gives stored"), (("M", "Q"), "names M as the stored node, which is no net of rs_dff_1"),
    (("S", "D"), "sense 'D'"), (("S", "Q'"), "sense \"Q'\""), (("S", "!!Q"), "sense '!!Q'")])
def test_stored_node_that_is_no_net_or_has_no_sense_fails(stored, message):
    with pytest.raises(CharError, match=message):
        char.stored_node("rs_dff_1", {"stored": stored}, SCHEMATIC, {"Q": "D"})


def test_library_flops_name_a_stored_node_of_their_schematic(monkeypatch):
    monkeypatch.setattr(char, "lef_size", lambda path: (8.16, 3.33))
    for name in ("rs_dff_1", "rs_edff_1"):
        assert char.describe(name, ROOT / "build")["stored"] == ("S", True)


def test_stored_volts_follow_the_sense(tmp_path):
    job = flop.plan_jobs(INFO, TT, tmp_path)[0]
    assert (flop.stored_volts(job, 0), flop.stored_volts(job, 1)) == (0.0, 1.8)
    job = flop.plan_jobs(INFO | {"stored": ("SB", False)}, TT, tmp_path)[0]
    assert (flop.stored_volts(job, 0), flop.stored_volts(job, 1)) == (1.8, 0.0)
    assert ".param stored=1.8" in flop.flop_deck(job) and ".ic v(xdut.sb)={stored}" in flop.flop_deck(job)


NETLIST = """* stand-in
.subckt rs_dff_1 CLK D VGND VNB VPB VPWR Q
X0 VPWR s Q VPB sky130_fd_pr__pfet_01v8 ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=0.15
X1 mb clkp s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt other A Y
X0 Y A zz VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""


def test_netlist_nodes_are_those_of_the_cell():
    assert flop.netlist_nodes(NETLIST, "rs_dff_1") == {"clk", "d", "vgnd", "vnb", "vpb", "vpwr", "q", "s", "mb",
                                                       "clkp"}


@pytest.mark.parametrize("node", ["zz", "sb", "ad"])
def test_netlist_without_the_stored_node_fails_naming_it(tmp_path, node):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    job = flop.plan_jobs(INFO | {"stored": (node, True)}, TT, tmp_path / "job")[0]
    with pytest.raises(CharError, match=f"has no node {node}, which cells/rs_dff_1.py names"):
        flop.prepare(job, path)
    job = flop.plan_jobs(INFO | {"stored": ("S", True)}, TT, tmp_path / "job")[0]
    assert flop.prepare(job, path).is_file()


# the opening clock cycle

def test_opening_cycle_stores_the_value_and_moves_d_after_clk_falls():
    clocked, moved, length = flop.opening(0, 1, (1e-9, 0.5e-9))
    ramp = plan.ramp(flop.PRIME_SLEW * 1e-9)
    (rises, _), (falls, _) = clocked
    assert rises == close(plan.EDGE_START + ramp / 2, abs=1e-18)
    assert falls - rises == close(ramp + 1e-9, abs=1e-18)
    assert moved == [(falls + ramp, ramp)]
    assert length - falls == close(ramp / 2 + 0.5e-9, abs=1e-18)
    assert flop.opening(1, 1, (1e-9, 0.5e-9))[1] == []


class Recorder(flop.Session):
    """A session that keeps the sources of its transients instead of simulating them."""

    def __init__(self, job, prime=flop.PRIME):
        self.job, self.prime, self.stored = job, prime, None
        self.sources = []

    def store(self, level):
        self.stored = level


def test_session_refuses_a_transient_before_a_stored_value_or_with_clk_high(tmp_path):
    session = Recorder(flop.plan_jobs(INFO, TT, tmp_path)[0])
    with pytest.raises(deck.PlanError, match="before any stored value"):
        session.primed(flop.Source(0), flop.Source(0))
    session.store(1)
    with pytest.raises(deck.PlanError, match="starts with CLK high"):
        session.primed(flop.Source(1), flop.Source(0))


@pytest.mark.parametrize("stored, initial", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_primed_sources_hold_the_stored_value_through_the_first_edge(tmp_path, stored, initial):
    session = Recorder(flop.plan_jobs(INFO, TT, tmp_path)[0])
    session.store(stored)
    clock, data, shift = session.primed(flop.Source(0, [(100 * PS, 20 * PS)], runts=True),
                                        flop.Source(initial, [(150 * PS, 20 * PS)]))
    assert shift == flop.opening(0, 0)[2]
    assert clock.runts and clock.edges[2] == (shift + 100 * PS, 20 * PS)
    assert data.initial == stored and data.edges[-1] == (shift + 150 * PS, 20 * PS)
    assert len(data.edges) == (2 if stored != initial else 1)
    # D at the first rising edge is the stored value, and at the measured part's start the transient's own
    level = {at: volts for at, volts in data.points(1.8)}
    rises = clock.window(0)[1]
    assert all(volts == stored * 1.8 for at, volts in level.items() if at <= rises)
    assert data.points(1.8)[-3][1] == initial * 1.8
