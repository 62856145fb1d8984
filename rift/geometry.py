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
