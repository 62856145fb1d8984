import itertools
import shutil

import pytest

from rift import cell, netlist, router
from rift.rules import track_y


def copy_cell(cases, folder, recipe=None):
    for suffix in (".spice", ".py"):
        shutil.copy(cases / f"gen_buf2{suffix}", folder / f"gen_buf2{suffix}")
    if recipe is not None:
        (folder / "gen_buf2.py").write_text(recipe)
    return folder


@pytest.fixture(scope="module")
def buffer(rules, cases):
    return cell.generate("gen_buf2", rules, cases)


def test_each_segment_routes(buffer):
    result = buffer.info["router"]
    assert isinstance(result, router.Segments)
    assert len(result.routers) == 2
    assert result.misses == []


def test_trunk_runs_on_its_row_between_the_segments(buffer, rules):
    trunk, = buffer.info["router"].trunks
    assert (trunk.net, trunk.row) == ("MID", 2)
    y = track_y(rules, 2)
    bars = [rect for rect, net in buffer.shapes["met1"] if net == "MID" and rect.y0 < y < rect.y1]
    assert bars
    assert min(rect.x0 for rect in bars) < rules.site.width < max(rect.x1 for rect in bars)


def test_pins_stay_in_their_segment(buffer):
    result = buffer.info["router"]
    assert result.pins == {"A": 0, "X": 1}


def test_marks_must_agree_between_rows(rules, cases, tmp_path):
    folder = copy_cell(cases, tmp_path, 'rows = {"n": "XN1 . | . . XN2", "p": "XP1 . . | . XP2"}\n'
                                        'trunks = {"MID": 2}\n')
    with pytest.raises(cell.CellError, match="segment marks stand after gate columns"):
        cell.generate("gen_buf2", rules, folder)


@pytest.mark.parametrize("trunks, message", [
    ("{}", "MID joins segments .* no trunk row"),
    ('{"MID": 2, "A": 3}', "gives A a trunk row, but it joins no two segments"),
    ('{"MID": 0}', "trunk row 0 of MID is no inner met1 track"),
    ('{"MID": 8}', "trunk row 8 of MID is no inner met1 track"),
])
def test_trunk_rows_are_checked(rules, cases, tmp_path, trunks, message):
    folder = copy_cell(cases, tmp_path, f'rows = {{"n": "XN1 . | . . XN2", "p": "XP1 . | . . XP2"}}\n'
                                        f'trunks = {trunks}\n')
    with pytest.raises(cell.CellError, match=message):
        cell.generate("gen_buf2", rules, folder)


def test_two_trunks_may_not_share_a_row(rules):
    windows = [(1, 5), (5, 9), (9, 13)]
    terminals = [router.DiffTerminal("P", 3, "n", None), router.DiffTerminal("P", 7, "n", None),
                 router.DiffTerminal("Q", 7, "p", None), router.DiffTerminal("Q", 11, "p", None)]
    with pytest.raises(ValueError, match="trunks of P and Q share met1 row 4"):
        router.trunk_plan(terminals, windows, {"P": 4, "Q": 4}, rules, "x")
    found = router.trunk_plan(terminals, windows, {"P": 4, "Q": 5}, rules, "x")
    assert [(t.net, t.row, t.first, t.last) for t in found] == [("P", 4, 3, 7), ("Q", 5, 7, 11)]


def test_trunk_runs_from_the_nearest_terminals(rules):
    windows = [(1, 9), (9, 17)]
    terminals = [router.DiffTerminal("P", column, "n", None) for column in (3, 7, 11, 15)]
    trunk, = router.trunk_plan(terminals, windows, {"P": 2}, rules, "x")
    assert (trunk.first, trunk.last) == (7, 11)


def test_edge_column_goes_with_the_left_window():
    windows = [(1, 9), (9, 17)]
    assert router.segment_of(9, windows, "x") == 0
    assert router.segment_of(10, windows, "x") == 1
    with pytest.raises(ValueError, match="column 18 lies in no segment"):
        router.segment_of(18, windows, "x")



def test_report_lists_trunks_and_each_segment(buffer):
    text = router.report(buffer.info["router"])
    assert "trunk MID on track 2" in text
    assert text.count("miss list: none") == 2


def pieces(layout, net):
    """Groups of the net's drawn shapes that touch, mcon joining li1 to met1 and licon joining li1 to poly."""
    joins = {("li1", "li1"), ("met1", "met1"), ("poly", "poly"), ("mcon", "li1"), ("mcon", "met1"),
             ("licon", "li1"), ("licon", "poly")}
    shapes = [(layer, rect) for layer in ("li1", "met1", "poly", "mcon", "licon")
              for rect, owner in layout.shapes.get(layer, []) if owner == net]
    group = list(range(len(shapes)))

    def find(index):
        while group[index] != index:
            group[index] = group[group[index]]
            index = group[index]
        return index

    for (i, (la, a)), (j, (lb, b)) in itertools.combinations(enumerate(shapes), 2):
        if ((la, lb) in joins or (lb, la) in joins) and a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1:
            group[find(i)] = find(j)
    return len({find(index) for index in range(len(shapes))})


def test_trunk_joins_both_segments_into_one_piece(buffer):
    assert pieces(buffer, "MID") == 1


def test_trunk_from_a_terminal_on_the_segment_edge_joins(rules, cases, tmp_path):
    # the drain of XN1 lies on the contact column that the two segments share
    folder = copy_cell(cases, tmp_path, 'rows = {"n": "XN1 | . . XN2", "p": "XP1 | . . XP2"}\n'
                                        'trunks = {"MID": 2}\nfunction = {"X": "A"}\n')
    schematic = (folder / "gen_buf2.spice").read_text()
    schematic = schematic.replace("XN1 MID A VGND", "XN1 VGND A MID").replace("XP1 MID A VPWR", "XP1 VPWR A MID")
    (folder / "gen_buf2.spice").write_text(schematic)
    layout = cell.generate("gen_buf2", rules, folder)
    trunk, = layout.info["router"].trunks
    assert trunk.first == 3
    assert layout.info["router"].misses == []
    assert pieces(layout, "MID") == 1
