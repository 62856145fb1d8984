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

