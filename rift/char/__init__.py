import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cell as cells
from .. import netlist, rules as rule_table
from ..tools import ToolError
from . import deck, logic, measure, plan, tables

ROOT = Path(__file__).resolve().parent.parent.parent


class CharError(ToolError):
    pass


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


def stored_node(name, recipe, schematic, function):
    """(node, whether it holds Q) from a flop's recipe, where stored names the node that holds the stored value
    between clock edges and its sense, as ("S", "Q") or ("SB", "!Q")."""
    stored = recipe.get("stored")
    if not (isinstance(stored, tuple) and len(stored) == 2 and all(isinstance(part, str) for part in stored)):
        raise CharError(f"cells/{name}.py gives stored {stored!r}, not a node and its sense such as (\"S\", \"Q\")")
    node, sense = stored
    nets = {net for device in schematic.devices for net in (device.drain, device.gate, device.source)}
    if node not in nets:
        raise CharError(f"cells/{name}.py names {node} as the stored node, which is no net of {name}")
    outputs = list(function)
    if sense not in (*outputs, *(f"!{output}" for output in outputs)):
        raise CharError(f"cells/{name}.py gives the stored node {node} the sense {sense!r}, which is neither an "
                        f"output of the function nor its inverse")
    return node, not sense.startswith("!")


def describe(name, build_dir):
    """What characterisation needs of one cell: its kind, function, ports and size."""
    schematic = netlist.read(ROOT / "cells" / f"{name}.spice", rule_table.load())
    recipe = cells.read_recipe(ROOT / "cells" / f"{name}.py")
    kind = recipe.get("kind", "logic")
    function = dict(recipe.get("function", {}))
    if kind in ("logic", "flop", "edff") and not function:
        raise CharError(f"cells/{name}.py states no function, so {name} cannot be characterised")
    for output in function:
        if output not in schematic.signal_ports():
            raise CharError(f"cells/{name}.py gives a function for {output}, which is no signal port of {name}")

    # an error output has no function, yet it is an output
    error = recipe.get("error") if kind == "edff" else None
    if kind == "edff" and (error not in schematic.signal_ports() or error in function):
        raise CharError(f"cells/{name}.py names error output {error!r}, which is no signal port of {name} outside "
                        f"its function")
    outputs = [port for port in schematic.signal_ports() if port in function or port == error]
    width, height = lef_size(Path(build_dir) / "lef" / f"{name}.lef")
    info = {"cell": name, "kind": kind, "schematic": schematic, "function": function, "ports": list(schematic.ports),
            "inputs": [port for port in schematic.signal_ports() if port not in outputs], "outputs": outputs,
            "width": width, "height": height, "area": round(width * height, 6)}
    if kind == "edff":
        info["error"] = error
    if kind in ("flop", "edff"):
        info["clock"] = recipe.get("clock")
        if info["clock"] not in info["inputs"]:
            raise CharError(f"cells/{name}.py names clock {info['clock']!r}, which is no input of {name}")
        info["stored"] = stored_node(name, recipe, schematic, function)
    return info


def measure_cell(info, corner, jobs):
    vdd = corner.vdd
    timing = [job for job in jobs if job.kind == "timing"]
    leakage = next(job for job in jobs if job.kind == "leakage")

    # edges of each arc and side state
    by_state = {}
    for job in timing:
        _, points = by_state.setdefault((job.related, job.output, logic.when(job.side)), (job.side, {}))
        points |= tables.edges(job)

    # an arc whose sense depends on the side state gets one timing group for each state
    arcs, by_input = [], {pin: [] for pin in info["inputs"]}
    for arc in logic.arcs(info["function"], info["inputs"], split=True):
        states = [state for key, state in by_state.items() if key[:2] == (arc.related, arc.output)]
        found = {"related": arc.related, "output": arc.output, "sense": arc.sense}
        if arc.when:
            found["when"] = arc.when
        arcs.append(found | tables.arc_tables(arc, states, vdd))
    for (related, _, _), (_, points) in by_state.items():
        by_input[related].append(points)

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


def characterise(infos, corners, netlists, build_dir, jobs, log, corner_done=None):
    """{corner: {cell: result}} for the logic cells, with the failures. corner_done(corner, results) is
    called as soon as every cell of a corner is measured."""
    planned = {}
    for corner in corners:
        for name, info in infos.items():
            folder = Path(build_dir) / "char" / corner.name / name
            planned[corner.name, name] = plan.jobs(name, corner, info["ports"], info["function"], folder)
            for job in planned[corner.name, name]:
                deck.prepare(job, netlists[name])
    count = sum(len(group) for group in planned.values())
    log(f"characterise {len(infos)} cells at {len(corners)} corners in {count} ngspice jobs, {jobs} at a time")

    # threads are enough: each job is an ngspice process, and the pool must be cancelled on an interrupt
    failures, results = [], {corner.name: {} for corner in corners}
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {key: [pool.submit(deck.run, job) for job in group] for key, group in planned.items()}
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
            elif corner_done:
                corner_done(corner, results[corner.name])
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return results, failures
