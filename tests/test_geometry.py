import itertools
import math

import pytest

from figures import close
from rift import geometry
from rift.geometry import Rect, decompose, gaps

GRID = 0.005


def covered(rects):
    # grid cells inside the union, counted on the 5 nm grid
    cells = set()
    for rect in rects:
        x0, y0, x1, y1 = (round(v / GRID) for v in (rect.x0, rect.y0, rect.x1, rect.y1))
        cells.update(itertools.product(range(x0, x1), range(y0, y1)))
    return cells


SHAPES = {
    "offset pair": [Rect(0, 0, 0.4, 0.2), Rect(0.2, 0.1, 0.6, 0.4)],
    "cross": [Rect(0.1, 0, 0.2, 0.5), Rect(0, 0.2, 0.3, 0.3)],
    "abutting": [Rect(0, 0, 0.2, 0.2), Rect(0.2, 0, 0.4, 0.2), Rect(0, 0.2, 0.4, 0.3)],
    "nested": [Rect(0, 0, 0.5, 0.5), Rect(0.1, 0.1, 0.2, 0.2)],
    "apart": [Rect(0, 0, 0.1, 0.1), Rect(0.3, 0.3, 0.4, 0.45)],
    "staircase": [Rect(0, 0, 0.3, 0.1), Rect(0.1, 0.05, 0.4, 0.15), Rect(0.2, 0.1, 0.5, 0.2)],
}


@pytest.mark.parametrize("name", SHAPES)
@pytest.mark.parametrize("order", [1, -1])
def test_union_keeps_area_without_overlap(name, order):
    rects = SHAPES[name][::order]
    pieces = decompose(rects)
    for a, b in itertools.combinations(pieces, 2):
        assert not a.overlaps(b), (a, b)
    assert covered(pieces) == covered(rects)
    assert sum(p.width * p.height for p in pieces) == close(len(covered(rects)) * GRID * GRID, rel=1e-9)


def test_stacked_equal_spans_merge():
    assert decompose([Rect(0, 0, 0.2, 0.1), Rect(0, 0.1, 0.2, 0.3)]) == [Rect(0, 0, 0.2, 0.3)]
    assert decompose([Rect(0.1, 0, 0.3, 0.2), Rect(0, 0, 0.2, 0.2)]) == [Rect(0, 0, 0.3, 0.2)]


def test_empty_shapes_drop_out():
    assert decompose([]) == []
    assert decompose([Rect(0, 0, 0, 0.3), Rect(0, 0.1, 0.2, 0.1)]) == []


def test_inverted_rectangle_is_refused():
    with pytest.raises(ValueError, match="inverted rectangle"):
        Rect(0.2, 0, 0.1, 0.1)


@pytest.mark.parametrize("a, b, gap", [
    (Rect(0, 0, 0.17, 0.17), Rect(0.34, 0, 0.51, 0.17), 0.17),
    (Rect(0, 0, 0.1, 0.1), Rect(0.13, 0.14, 0.2, 0.2), 0.05),
    (Rect(0, 0, 0.2, 0.2), Rect(0.1, 0.1, 0.3, 0.3), 0.0),
])
def test_gap_is_symmetric(a, b, gap):
    assert a.gap(b) == close(gap, abs=1e-9)
    assert b.gap(a) == close(gap, abs=1e-9)


# gaps(): facing edges of a union closer than a spacing

SPACE = 0.17


def both_orders(rects):
    return [gaps(rects, SPACE), gaps(rects[::-1], SPACE)]


def test_bars_exactly_at_the_spacing_leave_no_gap():
    for rects in ([Rect(0, 0, 0.1, 1), Rect(0.27, 0, 0.37, 1)], [Rect(0, 0, 1, 0.1), Rect(0, 0.27, 1, 0.37)]):
        assert both_orders(rects) == [[], []]


@pytest.mark.parametrize("rects, kinds", [
    ([Rect(0, 0, 0.1, 1), Rect(0.265, 0, 0.37, 1)], ("right", "left")),
    ([Rect(0, 0, 1, 0.1), Rect(0, 0.265, 1, 0.37)], ("up", "down")),
])
def test_bars_a_grid_step_closer_are_a_gap(rects, kinds):
    for found in both_orders(rects):
        assert len(found) == 1, found
        (a, b), = found
        assert (a[0], b[0]) == kinds
        assert b[1] - a[1] == close(SPACE - GRID, abs=1e-9)


def test_notch_of_a_u_is_a_gap():
    narrow = [Rect(0, 0, 0.2, 1), Rect(0.3, 0, 0.5, 1), Rect(0, 0, 0.5, 0.2)]
    for found in both_orders(narrow):
        assert [(a[0], a[1], b[0], b[1]) for a, b in found] == [("right", 0.2, "left", 0.3)]
        (a, b), = found
        assert a[2] == close(0.2, abs=1e-9) and a[3] == close(1.0, abs=1e-9)
    wide = [Rect(0, 0, 0.2, 1), Rect(0.37, 0, 0.57, 1), Rect(0, 0, 0.57, 0.2)]
    assert both_orders(wide) == [[], []]


def test_corner_to_corner_is_euclidean():
    under = [Rect(0, 0, 1, 1), Rect(1.12, 1.12, 2, 2)]       # 0.1697 apart
    over = [Rect(0, 0, 1, 1), Rect(1.12, 1.125, 2, 2)]       # 0.1733 apart
    for found in both_orders(under):
        assert found and {(a[0], b[0]) for a, b in found} <= {("up", "down"), ("right", "left")}
    assert both_orders(over) == [[], []]
    assert Rect(0, 0, 1, 1).gap(over[1]) > SPACE > Rect(0, 0, 1, 1).gap(under[1])


RING = [Rect(0, 0, 1, 0.3), Rect(0, 0.7, 1, 1), Rect(0, 0.3, 0.3, 0.7), Rect(0.7, 0.3, 1, 0.7)]


def test_ring_with_a_hole_has_no_false_cut():
    # the 0.4 um hole is wider than the spacing both ways, so no order of the four bars may find a gap;
    # 12 of the 24 orders do (0 1 2 3 among them, 0 1 3 2 not)
    found = {order: gaps([RING[i] for i in order], SPACE) for order in itertools.permutations(range(4))}
    assert {order: pairs for order, pairs in found.items() if pairs} == {}


def test_ring_whose_cut_is_walked_back_exactly_has_no_gap():
    assert gaps([RING[i] for i in (0, 1, 3, 2)], SPACE) == []
    assert gaps(RING[::-1], SPACE) == []


@pytest.mark.parametrize("order", [1, -1])
def test_hole_narrower_than_the_spacing_is_a_gap(order):
    # a slot 0.1 um tall inside a ring: its two long sides face each other
    slot = [Rect(0, 0, 1, 0.3), Rect(0, 0.4, 1, 1), Rect(0, 0.3, 0.3, 0.4), Rect(0.7, 0.3, 1, 0.4)][::order]
    found = gaps(slot, SPACE)
    assert any(a[0] == "up" and a[1] == close(0.3, abs=1e-9) and b[1] == close(0.4, abs=1e-9)
               and a[2] == close(0.3, abs=1e-9) and a[3] == close(0.7, abs=1e-9) for a, b in found), found


def test_one_rectangle_and_touching_rectangles_have_no_gap():
    assert gaps([Rect(0, 0, 0.1, 0.1)], SPACE) == []
    assert both_orders([Rect(0, 0, 0.3, 0.2), Rect(0.3, 0, 0.6, 0.2), Rect(0.1, 0.2, 0.5, 0.4)]) == [[], []]
    assert gaps([], SPACE) == []
    assert gaps([Rect(0, 0, 0, 1)], SPACE) == []


def test_edges_with_the_shape_between_them_are_no_gap():
    step = [Rect(0, 0, 0.2, 0.5), Rect(0.2, 0, 0.25, 1), Rect(0.25, 0.6, 0.5, 1)]
    assert gaps(step, SPACE) == []


def test_garbled_input_is_refused():
    with pytest.raises(ValueError, match="not a number"):
        gaps([Rect(0, 0, 1, math.inf)], SPACE)
    for space in (0, -0.17, math.nan, "0.17", None):
        with pytest.raises(ValueError, match="not a positive number"):
            gaps([Rect(0, 0, 1, 1)], space)
