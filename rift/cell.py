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
    known = {"rows", "sites", "kind", "function", "clock", "error", "trunks", "stored"}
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
    elif kind in ("logic", "flop", "edff"):
        rows, bounds = segment_bounds(schematic, recipe, rules)
        placement = place.place(schematic, dict(recipe, rows=rows), rules)
        layout = devices.template(rules, name, placement.sites)
        devices.implants(layout, rules)
        terminals = devices.transistors(layout, placement, rules)
        if bounds:
            edges = [0] + bounds + [placement.sites]
            windows = [(2 * low + 1, 2 * high + 1) for low, high in zip(edges, edges[1:])]
            try:
                result = router.route_segments(layout, terminals, rules, schematic.signal_ports(), windows,
                                               recipe.get("trunks", {}))
            except ValueError as error:
                raise CellError(str(error)) from None
        else:
            if recipe.get("trunks"):
                raise CellError(f"{name}: the recipe gives trunks but has no segments")
            result = router.route_cell(layout, terminals, rules, schematic.signal_ports())
        routers = result.routers if isinstance(result, router.Segments) else [result]
        if any(k[0] in router.CONTACTS for each in routers for r in each.routes.values() for k in r.resources):
            npc(layout, rules, routers[0].grid.npc)
        layout.info["placement"] = placement
    else:
        raise CellError(f"{name}: unknown cell kind {kind!r}")
    layout.ports = list(schematic.ports)
    layout.info["schematic"] = schematic
    layout.info["router"] = result
    pins_and_labels(layout, rules, schematic)
    return layout


def segment_bounds(schematic, recipe, rules):
    """The recipe's rows without the segment marks, and the gate column after which each mark stands."""
    rows = dict(recipe.get("rows", {}))
    devices_by_name = {device.name: device for device in schematic.devices}
    found = {}
    for kind, text in rows.items():
        gate, marks, tokens = 0, [], []
        for token in text.split():
            if token == "|":
                marks.append(gate)
                continue
            tokens.append(token)
            device = devices_by_name.get(token)
            gate += len(place.fold(device, rules)) if device else 1
        rows[kind] = " ".join(tokens)
        found[kind] = marks
    marks = list(found.values())
    if any(m != marks[0] for m in marks):
        raise CellError(f"{schematic.name}: the segment marks stand after gate columns "
                        + " and ".join(f"{found[k]} in the {k} row" for k in sorted(found)))
    return rows, marks[0] if marks else []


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
            if isinstance(route, router.Segments):
                route = route.pin_router(net)
            points = router.access_points(route.grid, route.routes, net) if route else []
            if points:
                _, column, row = points[0]
                layout.label(net, "li1_label", route.grid.x(column), route.grid.y(row))
            else:
                rect = shapes[0]
                layout.label(net, "li1_label", (rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2)
            layout.pins[net] = {"li1": shapes}
