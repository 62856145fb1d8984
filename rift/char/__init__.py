import re
import shutil
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import cell as cells
from .. import netlist, rules as rule_table
from ..tools import ToolError, run as run_tool
from . import deck, logic, measure, plan, tables

ROOT = Path(__file__).resolve().parent.parent.parent
CONFIG = "signoff/rift.toml"
TYPICAL = "tt"
# table points as (slew row, load column): the datasheet quotes both, the Verilog model carries the second
QUOTED = ((1, 1), (2, 2))
SPECIFY = (2, 2)


class CharError(ToolError):
    pass


def corner_data(name):
    from ..cli import CORNERS
    if name not in CORNERS:
        raise CharError(f"unknown corner {name} (known: {', '.join(CORNERS)})")
    values = CORNERS[name]
    return deck.Corner(name, values["process"], float(values["vdd"]), float(values["temp"]))


def extract(names, log, config=CONFIG):
    if not shutil.which("signoff"):
        raise CharError("signoff not found on PATH; it extracts the netlists that are characterised")
    for name in names:
        (ROOT / "build" / "extracted" / f"{name}.spice").unlink(missing_ok=True)
    log(f"extract {' '.join(names)} with signoff")
    run_tool(["signoff", "extract", str(config), *names], cwd=ROOT, timeout=1800)
    found = {}
    for name in names:
        path = ROOT / "build" / "extracted" / f"{name}.spice"
        if not path.is_file():
            raise CharError(f"signoff extract wrote no {path}")
        found[name] = path
    return found


def subckt_ports(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2 or words[1] != name:
                raise CharError(f"{path}: the subcircuit is {words[1] if len(words) > 1 else 'unnamed'}, expected {name}")
            return [word for word in words[2:] if "=" not in word]
    raise CharError(f"{path}: no .subckt line")


def lef_size(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not match:
        raise CharError(f"{path}: no SIZE line")
    return float(match.group(1)), float(match.group(2))


def describe(name, build_dir):
    """What characterisation needs of one cell: its kind, function, ports and size."""
    schematic = netlist.read(ROOT / "cells" / f"{name}.spice", rule_table.load())
    recipe = cells.read_recipe(ROOT / "cells" / f"{name}.py")
    kind = recipe.get("kind", "logic")
    function = dict(recipe.get("function", {}))
    if kind == "logic" and not function:
        raise CharError(f"cells/{name}.py states no function, so {name} cannot be characterised")
    for output in function:
        if output not in schematic.signal_ports():
            raise CharError(f"cells/{name}.py gives a function for {output}, which is no signal port of {name}")
    width, height = lef_size(Path(build_dir) / "lef" / f"{name}.lef")
    return {"cell": name, "kind": kind, "schematic": schematic, "function": function, "ports": list(schematic.ports),
            "inputs": [port for port in schematic.signal_ports() if port not in function],
            "outputs": [port for port in schematic.signal_ports() if port in function],
            "width": width, "height": height, "area": round(width * height, 6)}


def measure_cell(info, corner, jobs):
    vdd = corner.vdd
    timing = [job for job in jobs if job.kind == "timing"]
    leakage = next(job for job in jobs if job.kind == "leakage")
    arcs, by_input = [], {pin: [] for pin in info["inputs"]}
    for arc in logic.arcs(info["function"], info["inputs"]):
        measured = []
        for side in arc.sides:
            points = {}
            for job in timing:
                if (job.related, job.output, job.side) == (arc.related, arc.output, side):
                    points |= tables.edges(job)
            measured.append(points)
        arcs.append({"related": arc.related, "output": arc.output, "sense": arc.sense,
                     **tables.arc_tables(arc, measured, vdd)})
        by_input[arc.related] += measured

    pins = {}
    for pin, measured in by_input.items():
        if not measured:
            raise CharError(f"{info['cell']}: input {pin} moves no output, so its capacitance is not measured")
        rise, fall = tables.capacitance(measured, vdd)
        pins[pin] = {"rise_capacitance": rise, "fall_capacitance": fall}
    names = [state["name"] for state in leakage.states]
    watts = measure.leakage(measure.read_log(leakage.log), str(leakage.log), names)
    return {
        "cell": info["cell"], "corner": corner.name,
        "conditions": {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "ports": info["ports"], "inputs": info["inputs"], "outputs": info["outputs"], "function": info["function"],
        "width": info["width"], "height": info["height"], "area": info["area"],
        "slews": [value * 1e-9 for value in plan.SLEWS], "loads": [value * 1e-12 for value in plan.LOADS],
        "thresholds": dict(plan.THRESHOLDS), "max_transition": plan.MAX_TRANSITION * 1e-9,
        "arcs": arcs, "pins": pins,
        "leakage": [{"when": state["when"], "power": watts[state["name"]]} for state in leakage.states],
    }


def result_path(build_dir, corner, name):
    return Path(build_dir) / "char" / corner / name / "result.json"


def library_members(corner, fresh, build_dir, log):
    """This run's results, and those of earlier runs for the other logic cells of the library."""
    from ..cli import LIBRARY
    members = dict(fresh)
    for name in LIBRARY:
        if name in members or cells.read_recipe(ROOT / "cells" / f"{name}.py").get("kind", "logic") != "logic":
            continue
        path = result_path(build_dir, corner, name)
        if path.is_file():
            members[name] = tables.load(path)
            log(f"[{corner}] {name} is taken from an earlier run ({path})")
        else:
            log(f"[{corner}] {name} has no characterisation and is left out of the Liberty file")
    return [members[name] for name in sorted(members)]


def _run(job):
    return deck.run(job)


def characterise(infos, corners, netlists, build_dir, jobs, log):
    """{corner: {cell: result}} for the logic cells, with the failures. Each corner's Liberty file is written
    as soon as all of its cells are measured."""
    from ..views import liberty

    planned = {}
    for corner in corners:
        for name, info in infos.items():
            folder = Path(build_dir) / "char" / corner.name / name
            planned[corner.name, name] = plan.jobs(name, corner, info["ports"], info["function"], folder)
            for job in planned[corner.name, name]:
                deck.prepare(job, netlists[name])
    count = sum(len(group) for group in planned.values())
    log(f"characterise {len(infos)} cells at {len(corners)} corners in {count} ngspice jobs, {jobs} at a time")

    failures, results = [], {corner.name: {} for corner in corners}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {key: [pool.submit(_run, job) for job in group] for key, group in planned.items()}
        for corner in corners:
            complete = True
            for name, info in infos.items():
                try:
                    seconds = sum(future.result() for future in futures[corner.name, name])
                    start = time.process_time()
                    result = measure_cell(info, corner, planned[corner.name, name])
                    seconds += time.process_time() - start
                except ToolError as error:
                    failures.append(f"{name} at {corner.name}: {error}")
                    log(f"[{corner.name}] {name}: failed")
                    complete = False
                    continue
                tables.save(result, result_path(build_dir, corner.name, name))
                results[corner.name][name] = result
                log(f"[{corner.name}] {name}: {len(planned[corner.name, name])} jobs, {seconds:.1f} CPU s")
            if not complete:
                log(f"[{corner.name}] Liberty file not written, since a cell failed")
                continue
            members = library_members(corner.name, results[corner.name], build_dir, log)
            conditions = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
            path = liberty.write(liberty.library(f"rift_{corner.name}", conditions, members),
                                 Path(build_dir) / "lib" / f"rift_{corner.name}.lib")
            log(f"[{corner.name}] wrote {path}")
    return results, failures


def write_models(infos, results, build_dir, log):
    """The Verilog model and datasheet of each cell, from this run's results or, for a corner that this run
    left out, an earlier run's."""
    from ..cli import CORNERS
    from ..views import datasheet, verilog

    failures = []
    for name, info in infos.items():
        if any(name not in found for found in results.values()):
            log(f"{name}: Verilog model and datasheet not written, since a corner failed")
            continue
        measured = {}
        for corner in CORNERS:
            path = result_path(build_dir, corner, name)
            if corner in results:
                measured[corner] = results[corner][name]
            elif path.is_file():
                measured[corner] = tables.load(path)
                log(f"{name}: {corner} figures are taken from an earlier run ({path})")
        if TYPICAL not in measured:
            failures.append(f"{name}: no {TYPICAL} characterisation, so no Verilog model or datasheet")
            continue
        row, column = SPECIFY
        delays = [(arc["related"], arc["output"], arc["sense"], arc["cell_rise"][row][column] * 1e9,
                   arc["cell_fall"][row][column] * 1e9) for arc in measured[TYPICAL]["arcs"]]
        text = verilog.module(name, info["ports"], info["inputs"], info["outputs"], info["function"], delays)
        log(f"wrote {verilog.write(text, Path(build_dir) / 'verilog' / f'{name}.v')}")
        text = datasheet.page(name, info["schematic"], measured, QUOTED, SPECIFY)
        log(f"wrote {datasheet.write(text, Path(build_dir) / 'doc' / 'datasheets' / f'{name}.md')}")
    return failures


def parse_sim(text, bench, corner):
    match = re.search(rf"^{re.escape(bench)} {re.escape(corner)}: (.+)$", text, re.M)
    if not match:
        raise CharError(f"signoff sim printed no figures of the {bench} bench at {corner}")
    figures = {}
    for item in match.group(1).split(","):
        key, _, value = item.strip().partition("=")
        try:
            figures[key] = float(value)
        except ValueError:
            raise CharError(f"signoff sim printed a garbled {bench} figure at {corner}: {item.strip()}") from None
    return figures


def tap_figures(corner, log):
    log(f"[{corner}] tap bench through signoff sim")
    done = run_tool(["signoff", "sim", CONFIG, "tap", "--corner", corner], cwd=ROOT, timeout=600)
    return parse_sim(done.stdout, "tap", corner)


def tap_datasheet(info, corners, build_dir, log):
    """A tap has no logic: its datasheet quotes the tap bench at each corner."""
    from ..views import datasheet
    figures, conditions = {}, {}
    for corner in corners:
        figures[corner.name] = tap_figures(corner.name, log)
        conditions[corner.name] = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
        missing = [key for key, _, _ in datasheet.TAP_FIGURES if key not in figures[corner.name]]
        if missing:
            raise CharError(f"the tap bench gave no {', '.join(missing)} at {corner.name}")
    distance = rule_table.load().taps.distance
    text = datasheet.tap_page(info["cell"], info["schematic"], info["width"], info["height"], figures, conditions,
                              distance)
    log(f"wrote {datasheet.write(text, Path(build_dir) / 'doc' / 'datasheets' / (info['cell'] + '.md'))}")


def build(names, corners, build_dir, jobs, log):
    """Extract, characterise and write the Liberty, Verilog and datasheet views of the named cells."""
    build_dir = Path(build_dir)
    corners = [corner_data(name) for name in corners]
    infos = {name: describe(name, build_dir) for name in names}
    netlists = extract(list(names), log)
    for name, path in netlists.items():
        ports = subckt_ports(path, name)
        if ports != infos[name]["ports"]:
            raise CharError(f"{path}: ports {' '.join(ports)} differ from cells/{name}.spice ({' '.join(infos[name]['ports'])})")
    for name, info in infos.items():
        if info["kind"] == "tap":
            tap_datasheet(info, corners, build_dir, log)
        elif info["kind"] != "logic":
            log(f"{name} is a {info['kind']} cell with no logic, so it has no Liberty entry, Verilog model or datasheet")
    logic_cells = {name: info for name, info in infos.items() if info["kind"] == "logic"}
    if not logic_cells:
        log("no logic cell to characterise")
        return 0

    results, failures = characterise(logic_cells, corners, netlists, build_dir, max(1, jobs), log)
    failures += write_models(logic_cells, results, build_dir, log)
    if failures:
        raise CharError("characterisation failed:\n  " + "\n  ".join(failures))
    return 0
