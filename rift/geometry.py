import bisect
import math
from collections import defaultdict
from dataclasses import dataclass, field


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted rectangle {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def contains(self, x, y):
        return self.x0 <= x <= self.x1 and self.y0 <= y <= self.y1

    def gap(self, other):
        # euclidean distance between two rectangles, zero when they touch or overlap
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0.0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0.0)
        return (dx * dx + dy * dy) ** 0.5

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1


def box(x, y, width, height=None):
    height = width if height is None else height
    return Rect(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


@dataclass
class Layout:
    name: str
    width: float
    height: float
    shapes: dict = field(default_factory=lambda: defaultdict(list))
    labels: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    ports: list = field(default_factory=list)
    info: dict = field(default_factory=dict)

    def add(self, layer, rect, net=None):
        self.shapes[layer].append((rect, net))

    def rects(self, layer, net=...):
        return [r for r, n in self.shapes.get(layer, []) if net is ... or n == net]

    def label(self, text, layer, x, y):
        self.labels.append((text, layer, x, y))


def decompose(rects):
    # union of rectangles as horizontal slabs, merged upwards where they repeat
    rects = [r for r in rects if r.width > 0 and r.height > 0]
    if not rects:
        return []
    ys = sorted({round(v, 6) for r in rects for v in (r.y0, r.y1)})
    slabs = []
    for low, high in zip(ys, ys[1:]):
        middle = (low + high) / 2
        spans = sorted((r.x0, r.x1) for r in rects if r.y0 < middle < r.y1)
        merged = []
        for x0, x1 in spans:
            if merged and x0 <= merged[-1][1] + 1e-9:
                merged[-1][1] = max(merged[-1][1], x1)
            else:
                merged.append([x0, x1])
        slabs.append((low, high, [tuple(m) for m in merged]))
    out = []
    open_spans = {}
    for low, high, spans in slabs:
        next_open = {}
        for span in spans:
            if span in open_spans and abs(open_spans[span][1] - low) < 1e-9:
                next_open[span] = (open_spans.pop(span)[0], high)
            else:
                next_open[span] = (low, high)
        for span, (y0, y1) in open_spans.items():
            out.append(Rect(span[0], y0, span[1], y1))
        open_spans = next_open
    for span, (y0, y1) in open_spans.items():
        out.append(Rect(span[0], y0, span[1], y1))
    return sorted(out, key=lambda r: (r.y0, r.x0))




class Coverage:
    """The union of rectangles on the grid of their own edges."""

    def __init__(self, rects):
        for rect in rects:
            if not all(math.isfinite(v) for v in (rect.x0, rect.y0, rect.x1, rect.y1)):
                raise ValueError(f"rectangle {rect} has a coordinate that is not a number")
        rects = [r for r in rects if r.width > 0 and r.height > 0]
        self.xs = sorted({round(v, 6) for r in rects for v in (r.x0, r.x1)})
        self.ys = sorted({round(v, 6) for r in rects for v in (r.y0, r.y1)})
        column = {x: i for i, x in enumerate(self.xs)}
        row = {y: j for j, y in enumerate(self.ys)}
        self.cells = set()
        for r in rects:
            for i in range(column[round(r.x0, 6)], column[round(r.x1, 6)]):
                for j in range(row[round(r.y0, 6)], row[round(r.y1, 6)]):
                    self.cells.add((i, j))

    def covers(self, x, y):
        i = bisect.bisect_right(self.xs, x) - 1
        j = bisect.bisect_right(self.ys, y) - 1
        return (i, j) in self.cells

    def edges(self):
        # outward-facing boundary edges as (normal, position, low, high), collinear pieces merged
        xs, ys = self.xs, self.ys
        pieces = defaultdict(list)
        for i, j in self.cells:
            if (i, j + 1) not in self.cells:
                pieces["up", ys[j + 1]].append((xs[i], xs[i + 1]))
            if (i, j - 1) not in self.cells:
                pieces["down", ys[j]].append((xs[i], xs[i + 1]))
            if (i + 1, j) not in self.cells:
                pieces["right", xs[i + 1]].append((ys[j], ys[j + 1]))
            if (i - 1, j) not in self.cells:
                pieces["left", xs[i]].append((ys[j], ys[j + 1]))
        edges = []
        for (normal, position), spans in sorted(pieces.items()):
            spans.sort()
            low, high = spans[0]
            for start, end in spans[1:]:
                if start <= high + 1e-9:
                    high = max(high, end)
                else:
                    edges.append((normal, position, low, high))
                    low, high = start, end
            edges.append((normal, position, low, high))
        return edges

    def clear_between(self, a, b, vertical):
        # some straight line from edge a to edge b crosses no material of the union
        low, high = max(a[2], b[2]), min(a[3], b[3])
        if high - low > 1e-9:
            cuts = self.xs if vertical else self.ys
            stops = [low] + [c for c in cuts if low < c < high] + [high]
            for start, end in zip(stops, stops[1:]):
                middle = (start + end) / 2
                samples = [a[1] + (b[1] - a[1]) * (k + 0.5) / 8 for k in range(8)]
                points = [(middle, s) if vertical else (s, middle) for s in samples]
                if not any(self.covers(x, y) for x, y in points):
                    return True
            return False
        if abs(b[1] - a[1]) < 1e-9:
            return True  # corners that touch
        if b[2] >= a[3]:
            start, end = (a[3], a[1]), (b[2], b[1])
        else:
            start, end = (a[2], a[1]), (b[3], b[1])
        if not vertical:
            start, end = start[::-1], end[::-1]
        points = [(start[0] + (end[0] - start[0]) * (k + 0.5) / 8, start[1] + (end[1] - start[1]) * (k + 0.5) / 8)
                  for k in range(8)]
        return not any(self.covers(x, y) for x, y in points)


def gaps(rects, space):
    """Pairs of facing edges of the union of rects that lie closer than space, notches included and
    euclidean at corners; material of the union between two edges shields them, as in a shielded check."""
    if isinstance(space, bool) or not isinstance(space, (int, float)) or not math.isfinite(space) or space <= 0:
        raise ValueError(f"spacing {space!r} is not a positive number")
    coverage = Coverage(list(rects))
    edges = coverage.edges()
    found = []
    for first, second, vertical in (("up", "down", True), ("right", "left", False)):
        for a in (e for e in edges if e[0] == first):
            for b in (e for e in edges if e[0] == second):
                apart = b[1] - a[1]
                if apart < -1e-9:
                    continue
                beside = max(0.0, b[2] - a[3], a[2] - b[3])
                if (apart * apart + beside * beside) ** 0.5 >= space - 1e-9:
                    continue
                if coverage.clear_between(a, b, vertical):
                    found.append((a, b))
    return found
