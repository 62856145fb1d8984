import os
import re
import shutil
import time
from pathlib import Path

from . import cell as cells
from . import char, rules as rule_table
from .char import deck, edff, flop, tables
from .tools import ToolError, run as run_tool
from .views import cdl, datasheet, gds, lef, liberty, mag, verilog

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BUILD = ROOT / "build"
CONFIG = "signoff/rift.toml"
LIBRARY = ["rs_dff_1", "rs_edff_1", "rs_inv_1", "rs_tap_1", "rs_xor2_1"]
TIMED = ("logic", "flop", "edff")
CORNERS = {"tt": {"process": "tt", "vdd": 1.8, "temp": 25.0},
           "ss": {"process": "ss", "vdd": 1.6, "temp": 100.0}}
TYPICAL = "tt"
CELL_CLASS = {"tap": "CORE WELLTAP"}
# table points as (slew row, load column): the datasheet quotes both, the Verilog model carries the second
QUOTED = ((1, 1), (2, 2))
SPECIFY = (2, 2)


class RouteMiss(ToolError):
    def __init__(self, layout, result):
        self.layout = layout
        self.result = result
        names = ", ".join(f"{net} ({why})" for net, why in result.misses)
        super().__init__(f"{layout.name}: the router missed {len(result.misses)} nets, so no view is written: {names}")


def corner_data(name):
    if name not in CORNERS:
        raise char.CharError(f"unknown corner {name} (known: {', '.join(CORNERS)})")
    values = CORNERS[name]
    return deck.Corner(name, values["process"], float(values["vdd"]), float(values["temp"]))


def project_path(path, root=None):
    """A path as signoff takes it: relative to the project where it lies inside, absolute elsewhere."""
    path, root = Path(path).resolve(), Path(root or ROOT)
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


# drawing

def directions(layout, cells_dir=None):
    recipe = cells.read_recipe(Path(cells_dir or CELLS) / f"{layout.name}.py")
    outputs = set(recipe.get("function", {})) | ({recipe["error"]} if "error" in recipe else set())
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


def draw(names, rules, build, log):
    """Every named cell drawn first, so that one router miss writes no view of any."""
    lef.write(lef.site(rules), Path(build) / "lef" / "rs_site.lef")
    layouts, misses = [], []
    for name in names:
        log(f"draw {name}")
        try:
            layouts.append(generate(name, rules))
        except RouteMiss as miss:
            misses.append(miss)
    if misses:
        return misses
    for layout in layouts:
        write_views(layout, rules, build)
    return []


# extraction and the tap bench

def extract(names, build, log, config=CONFIG, defines=True):
    """signoff's extracted netlists of the named cells, under BUILD/extracted."""
    if not shutil.which("signoff"):
        raise char.CharError("signoff not found on PATH; it extracts the netlists that are characterised")
    build = Path(build)
    for name in names:
        (build / "extracted" / f"{name}.spice").unlink(missing_ok=True)
    log(f"extract {' '.join(names)} with signoff")
    command = ["signoff", "extract", *signoff_options(build, defines), "--to", project_path(build / "extracted"),
               "--out", project_path(build / "signoff" / "extract"), str(config), *names]
    run_tool(command, cwd=ROOT, timeout=1800)
    found = {}
    for name in names:
        path = build / "extracted" / f"{name}.spice"
        if not path.is_file():
            raise char.CharError(f"signoff extract wrote no {path}")
        found[name] = path
    return found


def signoff_options(build, defines=True):
    """The -D that points signoff/rift.toml at this build folder; configurations written under the build
    folder name their paths themselves."""
    return ["-D", f"build={project_path(build)}"] if defines else []


def parse_sim(text, bench, corner):
    match = re.search(rf"^{re.escape(bench)} {re.escape(corner)}: (.+)$", text, re.M)
    if not match:
        raise char.CharError(f"signoff sim printed no figures of the {bench} bench at {corner}")
    figures = {}
    for item in match.group(1).split(","):
        key, _, value = item.strip().partition("=")
        try:
            figures[key] = float(value)
        except ValueError:
            raise char.CharError(f"signoff sim printed a garbled {bench} figure at {corner}: {item.strip()}") from None
    return figures


def tap_views(info, corners, build, log):
    """A tap has no logic: its datasheet quotes the tap bench at each corner, and its model holds supplies."""
    build = Path(build)
    figures, conditions = {}, {}
    for corner in corners:
        log(f"[{corner.name}] tap bench through signoff sim")
        done = run_tool(["signoff", "sim", *signoff_options(build), "--out",
                         project_path(build / "signoff" / "tap"), CONFIG, "tap", "--corner", corner.name],
                        cwd=ROOT, timeout=600)
        figures[corner.name] = parse_sim(done.stdout, "tap", corner.name)
        conditions[corner.name] = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
        missing = [key for key, _, _ in datasheet.TAP_FIGURES if key not in figures[corner.name]]
        if missing:
            raise char.CharError(f"the tap bench gave no {', '.join(missing)} at {corner.name}")
    distance = rule_table.load().taps.distance
    text = datasheet.tap_page(info["cell"], info["schematic"], info["width"], info["height"], figures, conditions,
                              distance)
    log(f"wrote {datasheet.write(text, build / 'doc' / 'datasheets' / (info['cell'] + '.md'))}")
    text = verilog.supplies_only(info["cell"], info["ports"])
    log(f"wrote {verilog.write(text, build / 'verilog' / (info['cell'] + '.v'))}")


# Liberty, Verilog and datasheets

def library_members(corner, fresh, build, log):
    """This run's results, and those of earlier runs for the other logic cells of the library."""
    members = dict(fresh)
    for name in LIBRARY:
        if name in members or cells.read_recipe(CELLS / f"{name}.py").get("kind", "logic") not in TIMED:
            continue
        path = char.result_path(build, corner, name)
        if path.is_file():
            members[name] = tables.load(path)
            log(f"[{corner}] {name} is taken from an earlier run ({path})")
        else:
            log(f"[{corner}] {name} has no characterisation and is left out of the Liberty file")
    return [members[name] for name in sorted(members)]


def physical_members(build, log):
    """(name, area, ports) of the library's cells with no logic whose LEF is built."""
    members = []
    for name in LIBRARY:
        if cells.read_recipe(CELLS / f"{name}.py").get("kind", "logic") in TIMED:
            continue
        if (Path(build) / "lef" / f"{name}.lef").is_file():
            info = char.describe(name, build)
            members.append((name, info["area"], info["ports"]))
        else:
            log(f"{name} has no LEF in {build} and is left out of the Liberty file")
    return members


def write_liberty(corner, results, build, log):
    members = library_members(corner.name, results, build, log)
    conditions = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
    text = liberty.library(f"rift_{corner.name}", conditions, members, physical_members(build, log))
    path = liberty.write(text, Path(build) / "lib" / f"rift_{corner.name}.lib")
    log(f"[{corner.name}] wrote {path}")


def write_models(infos, results, build, log):
    """The Verilog model and datasheet of each cell, from this run's results or, for a corner that this run
    left out, an earlier run's."""
    failures = []
    for name, info in infos.items():
        if any(name not in found for found in results.values()):
            log(f"{name}: Verilog model and datasheet not written, since a corner failed")
            continue
        measured = {}
        for corner in CORNERS:
            path = char.result_path(build, corner, name)
            if corner in results:
                measured[corner] = results[corner][name]
            elif path.is_file():
                measured[corner] = tables.load(path)
                log(f"{name}: {corner} figures are taken from an earlier run ({path})")
        if TYPICAL not in measured:
            failures.append(f"{name}: no {TYPICAL} characterisation, so no Verilog model or datasheet")
            continue

        if info["kind"] in ("flop", "edff"):
            text = verilog.flop_module(name, info["ports"], measured[TYPICAL], SPECIFY)
            log(f"wrote {verilog.write(text, Path(build) / 'verilog' / f'{name}.v')}")
            page = datasheet.edff_page if info["kind"] == "edff" else datasheet.flop_page
            text = page(name, info["schematic"], measured, QUOTED, SPECIFY)
            log(f"wrote {datasheet.write(text, Path(build) / 'doc' / 'datasheets' / f'{name}.md')}")
            continue

        # an earlier run may predate the split of state-dependent arcs
        arcs = {corner: [(arc["related"], arc["output"], arc.get("when")) for arc in found["arcs"]]
                for corner, found in measured.items()}
        stale = [corner for corner in arcs if arcs[corner] != arcs[TYPICAL]]
        if stale:
            failures.append(f"{name}: the {' and '.join(stale)} results hold other arcs than the {TYPICAL} ones, so no "
                            f"Verilog model or datasheet; characterise every corner again")
            continue

        row, column = SPECIFY
        delays = [(arc["related"], arc["output"], arc["sense"], arc.get("when"), arc["cell_rise"][row][column] * 1e9,
                   arc["cell_fall"][row][column] * 1e9) for arc in measured[TYPICAL]["arcs"]]
        text = verilog.module(name, info["ports"], info["inputs"], info["outputs"], info["function"], delays)
        log(f"wrote {verilog.write(text, Path(build) / 'verilog' / f'{name}.v')}")
        text = datasheet.page(name, info["schematic"], measured, QUOTED, SPECIFY)
        log(f"wrote {datasheet.write(text, Path(build) / 'doc' / 'datasheets' / f'{name}.md')}")
    return failures


# the library

def committed_views(build):
    """(built, committed) path of every view that the repository keeps, the library's cells alone."""
    build = Path(build)
    pairs = [(build / "lef" / f"{name}.lef", ROOT / "lef" / f"{name}.lef") for name in LIBRARY + ["rs_site"]]
    pairs += [(build / "lib" / f"rift_{corner}.lib", ROOT / "lib" / f"rift_{corner}.lib") for corner in CORNERS]
    pairs += [(build / "verilog" / f"{name}.v", ROOT / "verilog" / f"{name}.v") for name in LIBRARY]
    pairs += [(build / "doc" / "datasheets" / f"{name}.md", ROOT / "doc" / "datasheets" / f"{name}.md")
              for name in LIBRARY]
    pairs += [(build / "study" / f"xor_study.{suffix}", ROOT / "doc" / f"xor_study.{suffix}") for suffix in ("csv", "md")]
    return pairs


def characterise(names, corners, build, jobs, log):
    """Extract, characterise and write the Liberty, Verilog and datasheet views of the named cells."""
    build = Path(build)
    corners = [corner_data(name) for name in corners]
    infos = {name: char.describe(name, build) for name in names}
    netlists = extract(list(names), build, log)
    for name, path in netlists.items():
        ports = char.subckt_ports(path, name)
        if ports != infos[name]["ports"]:
            raise char.CharError(f"{path}: ports {' '.join(ports)} differ from cells/{name}.spice "
                                 f"({' '.join(infos[name]['ports'])})")
    for name, info in infos.items():
        if info["kind"] == "tap":
            tap_views(info, corners, build, log)
        elif info["kind"] not in TIMED:
            log(f"{name} is a {info['kind']} cell with no logic, so it has no Liberty entry, Verilog model or datasheet")
    timed = {kind: {name: info for name, info in infos.items() if info["kind"] == kind} for kind in TIMED}
    if not any(timed.values()):
        log("no logic cell to characterise")
        return

    results = {corner.name: {} for corner in corners}
    failures = []
    for kind, engine in (("logic", char.characterise), ("flop", flop.characterise), ("edff", edff.characterise)):
        if timed[kind]:
            found, failed = engine(timed[kind], corners, netlists, build, max(1, jobs), log)
            failures += failed
            for corner, members in found.items():
                results[corner].update(members)
    for corner in corners:
        if all(name in results[corner.name] for kinds in timed.values() for name in kinds):
            write_liberty(corner, results[corner.name], build, log)
        else:
            log(f"[{corner.name}] Liberty file not written, since a cell failed")
    failures += write_models({name: info for kinds in timed.values() for name, info in kinds.items()}, results, build,
                             log)
    if failures:
        raise char.CharError("characterisation failed:\n  " + "\n  ".join(failures))


def build(names, corners, build, jobs, rules, log, with_char=True):
    """Draw every named cell, write its views and, unless with_char is false, characterise it. Returns the
    router misses, which stop the build before any view is written."""
    start = time.time()

    def stamped(text):
        log(f"[{time.time() - start:6.1f} s] {text}")

    misses = draw(names, rules, build, stamped)
    if misses or not with_char:
        return misses
    characterise(names, corners, build, jobs, log)
    return []


def cpu_count():
    return len(os.sched_getaffinity(0)) or 1
