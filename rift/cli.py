import argparse
import os
import sys
import time
from pathlib import Path

from . import cell as cells
from . import router, rules as rule_table
from .netlist import NetlistError
from .place import PlacementError
from .rules import RuleError
from .tools import ToolError
from .views import cdl, gds, lef, mag

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
LIBRARY = ["rs_inv_1", "rs_tap_1", "rs_xor2_1"]
CORNERS = {"tt": {"process": "tt", "vdd": 1.8, "temp": 25.0},
           "ss": {"process": "ss", "vdd": 1.6, "temp": 100.0}}
CELL_CLASS = {"tap": "CORE WELLTAP"}


class RouteMiss(ToolError):
    def __init__(self, layout, result):
        self.layout = layout
        self.result = result
        names = ", ".join(f"{net} ({why})" for net, why in result.misses)
        super().__init__(f"{layout.name}: the router missed {len(result.misses)} nets, so no view is written: {names}")


def directions(layout, cells_dir=None):
    recipe = cells.read_recipe(Path(cells_dir or CELLS) / f"{layout.name}.py")
    outputs = set(recipe.get("function", {}))
    result = {}
    for port in layout.ports:
        if port in ("VGND", "VNB", "VPB", "VPWR"):
            result[port] = "INOUT"
        else:
            result[port] = "OUTPUT" if port in outputs else "INPUT"
    return result


def generate(name, rules, cells_dir=None):
    """The drawn cell; a router miss stops here, before any view is written."""
    layout = cells.generate(name, rules, Path(cells_dir or CELLS))
    result = layout.info.get("router")
    if result is not None and result.misses:
        raise RouteMiss(layout, result)
    return layout


def write_views(layout, rules, build, cells_dir=None, with_mag=True):
    name = layout.name
    build = Path(build)
    recipe = cells.read_recipe(Path(cells_dir or CELLS) / f"{name}.py")
    ports = directions(layout, cells_dir)
    gds.write(layout, rules, build / "gds" / f"{name}.gds")
    text = lef.macro(layout, rules, ports, CELL_CLASS.get(recipe.get("kind"), "CORE"))
    lef.write(text, build / "lef" / f"{name}.lef")
    cdl.write(layout.info["schematic"], ports, build / "cdl" / f"{name}.cdl")
    if with_mag:
        mag.write(name, build / "gds" / f"{name}.gds", build / "mag" / f"{name}.mag")
    return layout


def command_cell(args):
    rules = rule_table.load(args.rules)
    build = Path(args.build)
    source = Path(args.source) if args.source else CELLS
    if not (source / f"{args.cell}.spice").is_file():
        raise ToolError(f"no schematic {args.cell}.spice in {source}")
    try:
        layout = generate(args.cell, rules, source)
    except RouteMiss as miss:
        if args.show_router:
            print(router.report(miss.result))
        raise
    result = layout.info.get("router")
    if args.show_router:
        if result is None:
            kind = cells.read_recipe(source / f"{args.cell}.py").get("kind")
            print(f"cell {args.cell}: no router run (a {kind} cell)")
        else:
            print(router.report(result))
    write_views(layout, rules, build, source, with_mag=not args.no_mag)
    print(f"wrote {build / 'gds' / (args.cell + '.gds')} ({layout.width:.2f} x {layout.height:.2f} um)")
    return 0


def command_build(args):
    rules = rule_table.load(args.rules)
    build = Path(args.build)
    names = args.cells or LIBRARY
    corners = args.corner or ["tt", "ss"]
    for corner in corners:
        if corner not in CORNERS:
            raise ToolError(f"unknown corner {corner} (known: {', '.join(CORNERS)})")
    unknown = [name for name in names if not (CELLS / f"{name}.spice").is_file()]
    if unknown:
        raise ToolError(f"no schematic for {', '.join(unknown)} in cells/ (the library holds {', '.join(LIBRARY)})")
    start = time.time()
    lef.write(lef.site(rules), build / "lef" / "rs_site.lef")
    layouts, misses = [], []
    for name in names:
        print(f"[{time.time() - start:6.1f} s] draw {name}", flush=True)
        try:
            layouts.append(generate(name, rules))
        except RouteMiss as miss:
            misses.append(str(miss))
    if misses:
        for text in misses:
            print(f"rift: {text}", file=sys.stderr)
        print("rift: see rift cell NAME --show-router", file=sys.stderr)
        return 1
    for layout in layouts:
        write_views(layout, rules, build)
    if args.no_char:
        return 0
    from . import char
    return char.build(names, corners, build, jobs=args.jobs, log=print)


VIEWS = (("lef", "*.lef", "lef"), ("lib", "*.lib", "lib"), ("verilog", "*.v", "verilog"),
         ("doc/datasheets", "*.md", "doc/datasheets"), ("study", "xor_study.csv", "doc"),
         ("study", "xor_study.md", "doc"))


def command_views(args):
    from .views import readme
    build = Path(args.build)
    copied = 0
    for source, pattern, target in VIEWS:
        files = sorted((build / source).glob(pattern))
        if not files:
            step = "rift xor-study" if source == "study" else "rift build"
            raise ToolError(f"no built {pattern} in {build / source}; run {step} first")
        (ROOT / target).mkdir(parents=True, exist_ok=True)
        for path in files:
            (ROOT / target / path.name).write_bytes(path.read_bytes())
            copied += 1
    rules = rule_table.load(args.rules)
    path = ROOT / "README.md"
    path.write_text(readme.splice(path.read_text(), readme.template_table(rules)))
    print(f"copied {copied} views and refreshed the README's template table")
    return 0


def command_suite(args):
    from . import suite
    options = suite.Options(build=Path(args.build), rules_path=args.rules, jobs=args.jobs, timeout=args.timeout)
    return suite.run(options)


def command_study(args):
    from . import study
    return study.run(args.topologies, args.build, args.jobs, log=lambda text: print(text, flush=True),
                     rules_path=args.rules)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rift")
    parser.add_argument("--rules", default=str(ROOT / "tech" / "rules.toml"))
    parser.add_argument("--build", default=str(ROOT / "build"))
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("cell", help="draw one cell")
    one.add_argument("cell")
    one.add_argument("--show-router", action="store_true")
    one.add_argument("--no-mag", action="store_true")
    one.add_argument("--from", dest="source", metavar="DIR", help="folder of the schematic and recipe (default cells/)")
    one.set_defaults(func=command_cell)
    every = sub.add_parser("build", help="every cell, view and corner")
    every.add_argument("--corner", action="append")
    every.add_argument("--cells", nargs="*")
    every.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)) or 1)
    every.add_argument("--no-char", action="store_true")
    every.set_defaults(func=command_build)
    views = sub.add_parser("views", help="copy the committed views from build/")
    views.set_defaults(func=command_views)
    routed = sub.add_parser("suite", help="the router suite through signoff, against the kit's hs cells")
    routed.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)) or 1)
    routed.add_argument("--timeout", type=float, default=900, help="seconds signoff may take")
    routed.set_defaults(func=command_suite)
    xor = sub.add_parser("xor-study", help="the XOR study and its report")
    xor.add_argument("--topologies", default="cmos12,tg8,dpl10")
    xor.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)) or 1)
    xor.set_defaults(func=command_study)
    args = parser.parse_args(argv)
    try:
        return args.func(args)
    except RouteMiss as miss:
        print(f"rift: {miss}", file=sys.stderr)
        return 1
    except (RuleError, NetlistError, PlacementError, cells.CellError, ToolError, ValueError) as error:
        print(f"rift: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
