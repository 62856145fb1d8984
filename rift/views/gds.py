import datetime
from pathlib import Path

import gdstk

UNIT = 1e-6
PRECISION = 1e-9
# a fixed stamp keeps rebuilt GDS and .mag files byte-identical
EPOCH = datetime.datetime(2000, 1, 1)


def merged(rects):
    polygons = [gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in rects]
    if not polygons:
        return []
    return gdstk.boolean(polygons, [], "or", precision=0.0005)


def build(layout, rules):
    cell = gdstk.Cell(layout.name)
    for layer, items in layout.shapes.items():
        number, datatype = getattr(rules.layers, layer)
        for polygon in merged([rect for rect, _ in items]):
            polygon.layer = number
            polygon.datatype = datatype
            cell.add(polygon)
    for text, layer, x, y in layout.labels:
        number, texttype = getattr(rules.layers, layer)
        cell.add(gdstk.Label(text, (x, y), layer=number, texttype=texttype))
    return cell


def write(layout, rules, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("rift", unit=UNIT, precision=PRECISION)
    library.add(build(layout, rules))
    library.write_gds(str(path), timestamp=EPOCH)
    return path

