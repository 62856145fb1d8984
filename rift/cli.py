import argparse
import signal
import sys
from pathlib import Path

from . import cell as cells
from . import flow, router, rules as rule_table, study, suite
from .flow import RouteMiss
from .netlist import NetlistError
from .place import PlacementError
from .rules import RuleError
from .tools import Interrupted, ToolError, catch_signals
from .views import readme

def command_cell(args):
    rules = rule_table.load(args.rules)
    build = Path(args.build)
    source = Path(args.source) if args.source else flow.CELLS
    if not (source / f"{args.cell}.spice").is_file():
        raise ToolError(f"no schematic {args.cell}.spice in {source}")
    try:
        layout = flow.generate(args.cell, rules, source)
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
    flow.write_views(layout, rules, build, source, with_mag=not args.no_mag)
    print(f"wrote {build / 'gds' / (args.cell + '.gds')} ({layout.width:.2f} x {layout.height:.2f} um)")
    return 0


def command_build(args):
    rules = rule_table.load(args.rules)
    names = args.cells or flow.LIBRARY
    corners = args.corner or list(flow.CORNERS)
    for corner in corners:
        if corner not in flow.CORNERS:
            raise ToolError(f"unknown corner {corner} (known: {', '.join(flow.CORNERS)})")
    unknown = [name for name in names if not (flow.CELLS / f"{name}.spice").is_file()]
    if unknown:
        raise ToolError(f"no schematic for {', '.join(unknown)} in cells/ (the library holds {', '.join(flow.LIBRARY)})")
    misses = flow.build(names, corners, args.build, args.jobs, rules, log, with_char=not args.no_char)
    if misses:
        for miss in misses:
            print(f"rift: {miss}", file=sys.stderr)
        print("rift: see rift cell NAME --show-router", file=sys.stderr)
        return 1
    return 0


def command_views(args):
    pairs = flow.committed_views(args.build)
    missing = [built for built, _ in pairs if not built.is_file()]
    if missing:
        step = "rift xor-study" if any(path.parent.name == "study" for path in missing) else "rift build"
        raise ToolError(f"not built: {', '.join(str(path) for path in missing)}; run {step} first")
    for built, committed in pairs:
        committed.parent.mkdir(parents=True, exist_ok=True)
        committed.write_bytes(built.read_bytes())
    rules = rule_table.load(args.rules)
    path = flow.ROOT / "README.md"
    path.write_text(readme.splice(path.read_text(), readme.template_table(rules)))
    print(f"copied {len(pairs)} views and refreshed the README's template table")
    return 0


def command_suite(args):
    options = suite.Options(build=Path(args.build), rules_path=args.rules, jobs=args.jobs, timeout=args.timeout)
    return suite.run(options)


def command_study(args):
    return study.run(args.topologies, args.build, args.jobs, log=log, rules_path=args.rules)


def log(text):
    print(text, flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rift")
    parser.add_argument("--rules", default=str(flow.ROOT / "tech" / "rules.toml"))
    parser.add_argument("--build", default=str(flow.BUILD))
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
    every.add_argument("--jobs", type=int, default=flow.cpu_count())
    every.add_argument("--no-char", action="store_true")
    every.set_defaults(func=command_build)
    views = sub.add_parser("views", help="copy the committed views from build/")
    views.set_defaults(func=command_views)
    routed = sub.add_parser("suite", help="the router suite through signoff, against the kit's hs cells")
    routed.add_argument("--jobs", type=int, default=flow.cpu_count())
    routed.add_argument("--timeout", type=float, default=900, help="seconds signoff may take")
    routed.set_defaults(func=command_suite)
    xor = sub.add_parser("xor-study", help="the XOR study and its report")
    xor.add_argument("--topologies", default="cmos12,tg8,dpl10")
    xor.add_argument("--jobs", type=int, default=flow.cpu_count())
    xor.set_defaults(func=command_study)
    args = parser.parse_args(argv)
    handlers = catch_signals()
    try:
        return args.func(args)
    except Interrupted as stop:
        print(f"rift: {args.command} interrupted by {stop.name}; every finished file under {args.build} is kept",
              file=sys.stderr)
        return 128 + signal.Signals[stop.name].value
    except RouteMiss as miss:
        print(f"rift: {miss}", file=sys.stderr)
        return 1
    except (RuleError, NetlistError, PlacementError, cells.CellError, ToolError, ValueError) as error:
        print(f"rift: {error}", file=sys.stderr)
        return 2
    finally:
        for number, handler in handlers.items():
            signal.signal(number, handler)


if __name__ == "__main__":
    sys.exit(main())
