import itertools

import pytest

from rift.geometry import Rect, decompose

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
    assert sum(p.width * p.height for p in pieces) == pytest.approx(len(covered(rects)) * GRID * GRID)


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
    assert a.gap(b) == pytest.approx(gap)
    assert b.gap(a) == pytest.approx(gap)
