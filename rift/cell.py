import runpy
from pathlib import Path

from . import devices, netlist, place, router
from .geometry import Rect
from .rules import snap

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"


class CellError(ValueError):
    pass


def read_recipe(path):
    path = Path(path)
    if not path.is_file():
        raise CellError(f"recipe {path} not found")
    try:
        values = runpy.run_path(str(path))
    except Exception as error:
        raise CellError(f"recipe {path} failed: {error}") from None
    recipe = {k: v for k, v in values.items() if not k.startswith("__")}
    known = {"rows", "sites", "kind", "function", "clock"}
    unknown = set(recipe) - known
    if unknown:
        raise CellError(f"recipe {path}: unknown setting {', '.join(sorted(unknown))}")
    return recipe


def generate(name, rules, cells_dir=CELLS):
    cells_dir = Path(cells_dir)
    schematic = netlist.read(cells_dir / f"{name}.spice", rules)
    recipe = read_recipe(cells_dir / f"{name}.py")
    kind = recipe.get("kind", "logic")
    if kind == "tap":
        if schematic.devices:
            raise CellError(f"{name}: a tap cell has no devices")
        layout = devices.template(rules, name, int(recipe.get("sites", 1)))
        devices.tap(layout, rules)
        result = None
    elif kind in ("logic", "flop"):
        placement = place.place(schematic, recipe, rules)
        layout = devices.template(rules, name, placement.sites)
        devices.implants(layout, rules)
        terminals = devices.transistors(layout, placement, rules)
        result = router.route_cell(layout, terminals, rules, schematic.signal_ports())
        if any(k[0] in router.CONTACTS for r in result.routes.values() for k in r.resources):
            npc(layout, rules, result.grid.npc)
        layout.info["placement"] = placement
    else:
        raise CellError(f"{name}: unknown cell kind {kind!r}")
    layout.ports = list(schematic.ports)
    layout.info["schematic"] = schematic
    layout.info["router"] = result
    pins_and_labels(layout, rules, schematic)
    return layout


def npc(layout, rules, pieces):
    licons = set(devices.diffusion_licons(layout))
    contacts = [rect for rect, _ in layout.shapes["licon"] if rect not in licons]
    loose = devices.unenclosed(rules, pieces, contacts)
    if loose:
        where = ", ".join(f"({(r.x0 + r.x1) / 2:g}, {(r.y0 + r.y1) / 2:g})" for r in loose)
        raise CellError(f"{layout.name}: npc cannot enclose the poly contacts at {where} by "
                        f"{rules.drc.npc_enclosure:g} um")
    for piece in pieces:
        layout.add("npc", piece)


def pins_and_labels(layout, rules, schematic):
    height = rules.site.height
    x = snap(rules.pin_grid.x_offset, rules.grid)
    for net in schematic.ports:
        if net in ("VGND", "VPWR"):
            y = 0.0 if net == "VGND" else height
            rail = Rect(0, y - rules.rails.met1_width / 2, layout.width, y + rules.rails.met1_width / 2)
            layout.add("met1_pin", rail, net)
            layout.label(net, "met1_label", x, y)
            layout.pins[net] = {"met1": [rail], "li1": layout.rects("li1", net)}
        elif net == "VPB":
            well = layout.rects("nwell")[0]
            layout.add("nwell_pin", well, net)
            layout.label(net, "nwell_label", x, height)
            layout.pins[net] = {"nwell": [well]}
        elif net == "VNB":
            area = Rect(0, -rules.rails.li1_width / 2, layout.width, rules.rails.li1_width / 2)
            layout.add("pwell_pin", area, net)
            layout.label(net, "pwell_label", x, 0.0)
            layout.pins[net] = {"pwell": [area]}
        else:
            shapes = layout.rects("li1", net)
            if not shapes:
                continue
            for rect in shapes:
                layout.add("li1_pin", rect, net)
            route = layout.info["router"]
            points = router.access_points(route.grid, route.routes, net) if route else []
            if points:
                _, column, row = points[0]
                layout.label(net, "li1_label", route.grid.x(column), route.grid.y(row))
            else:
                rect = shapes[0]
                layout.label(net, "li1_label", (rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2)
            layout.pins[net] = {"li1": shapes}
