import argparse
import json
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

# import rift from this tree, as benches/tap.py does
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rift import cell as cells, netlist as spice, rules, tools
from rift.char import CharError, deck, edff, flop, measure, plan, stored_node, subckt_ports

CELL = "rs_edff_1"
FLOP = "rs_dff_1"
SIGNALS = {CELL: ("CLK", "D", "Q", "ERR"), FLOP: ("CLK", "D", "Q")}
CORNERS = {"tt": deck.Corner("tt", "tt", 1.8, 25.0), "ss": deck.Corner("ss", "ss", 1.6, 100.0)}
ROOT = Path(__file__).resolve().parent.parent
FLOP_NETLIST = ROOT / "build" / "extracted" / f"{FLOP}.spice"

# a node is high above HIGH of VDD and low below LOW of it
HIGH = 1 - flop.CAPTURED
LOW = flop.CAPTURED

# D reaches its 50 % point EARLY before the Liberty setup in the setup margin run
EARLY = 5e-12

# Every transient opens with the characteriser's clock cycle, which stores each part's value, and starts its
# first measured ramp after START. It takes steps of at most STEP and runs TAIL past the last time that a
# measure reads, so that no measure lands on the transient's final point.
OPENING = flop.opening(0, 0, edff.PRIME)[2]
START = OPENING + plan.EDGE_START
STEP = 5e-12
TAIL = 4 * STEP

# the largest load, the middle and slowest constraint slews, and the table point whose CLK to ERR is simulated
# again. R4 takes the slowest clock slew at which the Liberty gives a setup, because its constraint tables end
# there and a clock slower still would be judged against an extrapolated setup.
LARGEST = plan.LOADS[-1]
MIDDLE = 1
LAST = len(flop.CONSTRAINT_SLEWS) - 1
POINT = (2, 2)

# each D edge with the value that Q holds before it, and the name each run prints
WAYS = {"rise": 0, "fall": 1}
TITLES = {"setup_margin": "R4", "capture": "capture", "high_pulse": "high pulse", "low_pulse": "low pulse",
          "clock_to_err": "CLK to ERR", "transitions": "transitions"}

# CLK to ERR agrees with the table within SHARE of it or ABSOLUTE, whichever is larger
SHARE = 0.05
ABSOLUTE = 2e-12

# The transitions run takes the slowest CLK slew of the tables and the lightest load, where an output edge of
# 40 to 65 ps follows a clock ramp of 2.5 ns, at a step of FINE so that the edge is resolved whatever the
# characteriser did. It reads the Liberty file that the library ships. Each output edge is measured in the window
# that opens at its numbered CLK edge.
EDGES = {("Q", "rise"): 0, ("Q", "fall"): 2, ("ERR", "rise"): 4, ("ERR", "fall"): 6}
FINE = 0.5e-12
LIBRARY = ROOT / "lib"

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FAILED = (re.compile(r"^\s*\.meas\w*\s+\w+\s+(\w+)\b.*\bfailed!", re.I | re.M),
          re.compile(r"^\s*error:\s*measure\s+(\w+)", re.I | re.M))


class RunError(tools.ToolError):
    pass


@dataclass
class Outcome:
    """A run's verdict, the figures that its line prints, and the numbers behind them (s, or V for levels)."""
    run: str
    figures: list
    passed: bool
    values: dict = field(default_factory=dict)

    def line(self, corner):
        return f"{self.run} {corner}: {', '.join(self.figures)}, {'PASS' if self.passed else 'FAIL'}"


# result

def load_result(path, corner):
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise RunError(f"{path}: not a characterisation result ({error.msg})") from None
    if not isinstance(result, dict) or result.get("cell") != CELL:
        raise RunError(f"{path}: not a result of {CELL}")
    if result.get("corner") != corner.name:
        raise RunError(f"{path}: a result at corner {result.get('corner')!r}, not {corner.name}")
    vdd = entry(result, ("conditions", "vdd"), "supply")
    temp = entry(result, ("conditions", "temp"), "temperature")
    if not (math.isclose(vdd, corner.vdd) and math.isclose(temp, corner.temp)):
        raise RunError(f"{path}: {vdd:g} V and {temp:g} C, not the {corner.vdd:g} V and {corner.temp:g} C of "
                       f"{corner.name}")
    return result


def entry(result, keys, what):
    found = result
    for key in keys:
        try:
            found = found[key]
        except (KeyError, IndexError, TypeError):
            raise RunError(f"the result has no {what}") from None
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found):
        raise RunError(f"the result's {what} is {found!r}, not a number")
    return float(found)


def column(result, slew, axis="clock"):
    """Index of a slew (ns) among the result's constraint slews."""
    try:
        slews = [float(value) for value in result["constraint_slews"][axis]]
    except (KeyError, TypeError, ValueError):
        raise RunError(f"the result has no {axis} constraint slews") from None
    for index, value in enumerate(slews):
        if math.isclose(value, slew * 1e-9, rel_tol=1e-6):
            return index
    raise RunError(f"the result has no {axis} constraint slew of {slew:g} ns")


def constraint(result, kind, edge, row, index):
    """Setup or hold of one D edge at a D row and CLK column of the result's tables (s)."""
    tables = [found for found in result.get("constraints", []) if isinstance(found, dict)
              and found.get("type") == f"{kind}_rising"]
    if len(tables) != 1:
        raise RunError(f"the result has {len(tables)} {kind}_rising groups")
    return entry(tables[0], (f"{edge}_constraint", row, index), f"{kind} of D's {edge} at {row},{index}")


def latest_hold(result, edge, index):
    """(row, s) of the latest hold of one D edge over the D rows of one CLK column."""
    holds = [constraint(result, "hold", edge, row, index) for row in range(len(flop.CONSTRAINT_SLEWS))]
    row = max(range(len(holds)), key=lambda row: holds[row])
    return row, holds[row]


# Liberty

def group(text, head, source):
    """The body of the first Liberty group that opens with head, between its braces."""
    match = re.search(rf"^\s*{re.escape(head)}\s*\{{", text, re.M)
    if not match:
        raise RunError(f"{source}: no group {head}")
    depth = 0
    for at in range(match.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            return text[match.end():at]
    raise RunError(f"{source}: group {head} is not closed")


def attribute(body, name, source):
    values = re.findall(rf"^\s*{name}\s*:\s*\"?([^\";]*?)\"?\s*;", body, re.M)
    if len(values) != 1:
        raise RunError(f"{source}: {len(values)} values of {name}")
    return values[0]


def numbers(text, what, source):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise RunError(f"{source}: {what} holds {text.strip()!r}, not numbers") from None


def index(body, name, source):
    found = re.findall(rf"^\s*{name}\s*\(\s*\"([^\"]*)\"\s*\)\s*;", body, re.M)
    return numbers(found[0], name, source) if len(found) == 1 else None


def liberty_entry(path, cell, pin, table, slew, load):
    """One entry (s) of a table of the rising_edge arc from CLK to pin in a Liberty file, at a slew (ns) and a
    load (pF) that its index holds."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    name = re.search(r"^\s*library\s*\(\s*(\w+)\s*\)", text, re.M)
    if not name:
        raise RunError(f"{path}: no library group")
    library = group(text, f"library ({name.group(1)})", path)
    if attribute(library, "time_unit", path) != "1ns" or \
            not re.search(r"^\s*capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)\s*;", library, re.M):
        raise RunError(f"{path}: times are not in ns or loads not in pF")
    where = f"{path}, {cell} pin {pin}"
    body = group(group(library, f"cell ({cell})", path), f"pin ({pin})", path)
    arcs = []
    for match in re.finditer(r"^\s*timing\s*\(\s*\)\s*\{", body, re.M):
        arc = group(body[match.start():], "timing ()", where)
        if attribute(arc, "related_pin", where) == "CLK" and attribute(arc, "timing_type", where) == "rising_edge":
            arcs.append(arc)
    if len(arcs) != 1:
        raise RunError(f"{where}: {len(arcs)} rising_edge arcs from CLK")
    head = re.search(rf"^\s*{table}\s*\(\s*(\w+)\s*\)\s*\{{", arcs[0], re.M)
    if not head:
        raise RunError(f"{where}: no {table} table")
    values = group(arcs[0], f"{table} ({head.group(1)})", where)
    template = group(library, f"lu_table_template ({head.group(1)})", path)
    slews = index(values, "index_1", where) or index(template, "index_1", path)
    loads = index(values, "index_2", where) or index(template, "index_2", path)
    if not slews or not loads:
        raise RunError(f"{where}: {table} has no index")
    body = re.search(r"^\s*values\s*\((.*?)\)\s*;", values, re.M | re.S)
    if not body:
        raise RunError(f"{where}: {table} has no values")
    rows = [numbers(row, table, where) for row in re.findall(r'"([^"]*)"', body.group(1))]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise RunError(f"{where}: {table} is not {len(slews)} by {len(loads)}")
    row = [number for number, value in enumerate(slews) if math.isclose(value, slew, rel_tol=1e-6)]
    column = [number for number, value in enumerate(loads) if math.isclose(value, load, rel_tol=1e-6)]
    if len(row) != 1 or len(column) != 1:
        raise RunError(f"{where}: {table} has no entry at {slew:g} ns and {load:g} pF")
    return rows[row[0]][column[0]] * 1e-9


# judgement

def later(first, second):
    return max(first, second)


def margin(opens, settled, compared):
    """How long after both the slave and the comparator have settled EN opens (s)."""
    return opens - later(settled, compared)


def least(margins):
    """(key, margin) of the least of {key: margin}."""
    if not margins:
        raise RunError("no margin to judge")
    key = min(margins, key=lambda key: margins[key])
    return key, margins[key]


def positive(value):
    return value > 0


def high(value, vdd):
    return value >= HIGH * vdd


def low(value, vdd):
    return value <= LOW * vdd


def agrees(found, table):
    return abs(found - table) <= max(SHARE * abs(table), ABSOLUTE)


# ngspice

def read_measures(text, names, source="ngspice", optional=()):
    """{name: value} of the .meas results named. A failed or missing measure, one printed twice, a garbled or
    infinite value and any other error that ngspice reports fail, except that a measure named in optional may
    fail and is then None."""
    failed = {name.lower() for pattern in FAILED for name in pattern.findall(text)}
    refused = sorted(failed - {name.lower() for name in optional})
    if refused:
        raise RunError(f"{source}: measure {', '.join(refused)} failed")
    bad = [line.strip() for line in text.splitlines()
           if measure.NGSPICE_ERROR.search(line) and not any(pattern.search(line) for pattern in FAILED)]
    if bad:
        raise RunError(f"{source}: ngspice reported {bad[0][:200]}")
    found = {}
    for name in names:
        if name.lower() in failed:
            found[name] = None
            continue
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S*)", text, re.I | re.M)
        if not values:
            raise RunError(f"{source}: no value for {name}")
        if len(values) > 1:
            raise RunError(f"{source}: {name} printed {len(values)} times")
        if not NUMBER.fullmatch(values[0]) or not math.isfinite(float(values[0])):
            raise RunError(f"{source}: {name} = {values[0]!r} is not a number")
        found[name] = float(values[0])
    return found


def simulate(text, folder, name, names, optional=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(deck.SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    try:
        tools.run_logged(["ngspice", "-b", f"{name}.sp"], folder, log, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except tools.Interrupted:
        raise
    except tools.ToolError as error:
        raise RunError(str(error)) from None
    return read_measures(log.read_text(), names, log, optional)


# decks

@dataclass
class Part:
    """One instance with its own CLK and D, a load on each output, and the value that the opening clock cycle
    stores. A part whose clock is None shares the CLK net that nets names."""
    name: str
    cell: str
    clock: flop.Source = None
    data: flop.Source = None
    loads: dict = None
    stored: int = 0
    nets: dict = None


def stored(cell):
    """(node, whether it holds Q) that the cell's recipe names as its stored node."""
    try:
        schematic = spice.read(ROOT / "cells" / f"{cell}.spice", rules.load())
        recipe = cells.read_recipe(ROOT / "cells" / f"{cell}.py")
        return stored_node(cell, recipe, schematic, recipe.get("function", {}))
    except (CharError, cells.CellError, spice.NetlistError, rules.RuleError) as error:
        raise RunError(str(error)) from None


def opened(part):
    """The part's CLK and D with the opening clock cycle ahead of them."""
    clocked, moved, length = flop.opening(part.stored, part.data.initial, edff.PRIME)
    for pin, source in (("CLK", part.clock), ("D", part.data)):
        if source.edges and source.window(0)[0] < length:
            raise RunError(f"part {part.name}: {pin} moves at {source.window(0)[0] * 1e9:.4g} ns, inside the "
                           f"opening clock cycle")
    return (flop.Source(0, clocked + part.clock.edges, part.clock.runts),
            flop.Source(part.stored, moved + part.data.edges, part.data.runts))


def ports(netlist, cell):
    path = Path(netlist)
    if not path.is_file():
        raise RunError(f"netlist {path} not found")
    try:
        found = subckt_ports(path, cell)
    except (CharError, OSError) as error:
        raise RunError(str(error)) from None
    missing = [port for port in (*SIGNALS[cell], *deck.supplies(0)) if port not in found]
    if missing:
        raise RunError(f"{path}: {cell} has no port {', '.join(missing)}")
    return found


def pwl(source, vdd):
    return "pwl(" + " ".join(f"{at:.15g} {volts:.6g}" for at, volts in source.points(vdd)) + ")"


def part_lines(part, order, vdd):
    nets = {port: deck.node(port) for port in deck.supplies(vdd)}
    nets |= {port: f"{deck.node(port)}_{part.name}" for port in SIGNALS[part.cell]}
    nets |= part.nets or {}
    lines = [f"x{part.name} {' '.join(nets[port] for port in order)} {part.cell}"]
    if (part.clock is None) != (part.data is None):
        raise RunError(f"part {part.name}: a CLK source without a D source or the other way round")
    if part.clock is not None:
        clock, data = opened(part)
        lines.append(f"vclk_{part.name} {nets['CLK']} 0 {pwl(clock, vdd)}")
        lines.append(f"vd_{part.name} {nets['D']} 0 {pwl(data, vdd)}")
    for port, load in (part.loads or {}).items():
        lines.append(f"c{deck.node(port)}_{part.name} {nets[port]} 0 {load:.12g}")
    node, holds_q = stored(part.cell)
    conditions = [f"v(x{part.name}.{deck.node(node)})={vdd * (part.stored if holds_q else 1 - part.stored):g}"]
    if part.cell == CELL:
        conditions.append(f"v(x{part.name}.{edff.LATCH})={vdd:g}")
    return lines, conditions


def deck_text(title, corner, netlists, parts, stop, measures, step=STEP):
    """A plain batch deck: models, the netlists, supplies, each part, and one transient with its measures, at a
    time step of at most step."""
    vdd = corner.vdd
    lines = [f"* {title}", deck.models(corner.process), *(f'.include "{Path(path).resolve()}"' for path in netlists),
             f".temp {corner.temp:g}", deck.OPTIONS]
    lines += [f"v{deck.node(port)} {deck.node(port)} 0 {volts:g}" for port, volts in deck.supplies(vdd).items()]
    conditions = []
    for part, order in parts:
        body, found = part_lines(part, order, vdd)
        lines += body
        conditions += found
    lines += [".ic " + " ".join(conditions), f".tran {step / 10:.4g} {stop + TAIL:.12g} 0 {step:.4g}"]
    lines += [f".meas tran {text}" for text in measures]
    return "\n".join(lines + [".end", ""])


def when(name, node, level, way, start, stop, which="1"):
    return f"{name} when {node}={level:.6g} {way}={which} from={start:.12g} to={stop:.12g}"


def find(name, node, at):
    return f"{name} find {node} at={at:.12g}"


def peak(name, node, start, stop):
    return f"{name} max {node} from={start:.12g} to={stop:.12g}"


def inner(part, node):
    return f"v(x{part}.{node})"


def pin(part, port):
    return f"v({deck.node(port)}_{part})"


def required(found, name):
    if found.get(name) is None:
        raise RunError(f"measure {name} failed")
    return found[name]


def names(measures):
    return [text.split()[0] for text in measures]


def ps(value):
    return f"{value * 1e12:.0f} ps"


def placed(lead):
    """Where D's 50 % point lies from the edge, given how far ahead of it (s)."""
    return f"{ps(abs(lead))} {'before' if lead >= 0 else 'after'} the edge"


def share(value, vdd):
    # rounded first, so that a level a hair under 0 V does not print as -0.00
    return f"{round(value / vdd, 2) + 0.0:.2f} VDD"


# runs

def setup_margin(netlist, result, corner, folder):
    """D changes EARLY before the Liberty setup of the slowest constraint slews, to the value that Q does not
    hold, with CLK at that slowest constraint slew and the largest load on Q. EN must open after the slave's
    inner node and the comparator have settled, for D rising and falling."""
    vdd, half = corner.vdd, corner.vdd / 2
    order = ports(netlist, CELL)
    clock_ramp = plan.ramp(flop.CONSTRAINT_SLEWS[LAST] * 1e-9)
    data_ramp = plan.ramp(flop.CONSTRAINT_SLEWS[LAST] * 1e-9)
    index = column(result, flop.CONSTRAINT_SLEWS[LAST])
    row = column(result, flop.CONSTRAINT_SLEWS[LAST], "data")
    delay = entry(result, ("delay_line", "rise", index), "Td")
    leads = {way: constraint(result, "setup", way, row, index) + EARLY for way in WAYS}

    edge = START + max(clock_ramp / 2, data_ramp / 2 + max(leads.values()))
    falls = edge + clock_ramp + 2 * delay + flop.PULSE_GAP
    start, end = edge - clock_ramp / 2, falls - clock_ramp / 2
    stop = falls + clock_ramp / 2 + edff.ERR_SETTLE
    parts, measures = [], []
    for way, before in WAYS.items():
        clock = flop.Source(0, [(edge, clock_ramp), (falls, clock_ramp)])
        data = flop.Source(before, [(edge - leads[way], data_ramp)])
        loads = {"Q": LARGEST * 1e-12, "ERR": flop.CONSTRAINT_LOAD * 1e-12}
        parts.append((Part(way, CELL, clock, data, loads, before), order))
        measures += [when(f"td_{way}", inner(way, edff.DELAYED), half, "rise", start, end),
                     when(f"sb_{way}", inner(way, "sb"), half, "cross", start, end, "last"),
                     when(f"eq_{way}", inner(way, "eq"), half, "rise", start, end, "last"),
                     when(f"en_{way}", inner(way, "en"), half, "rise", start, end),
                     peak(f"err_{way}", pin(way, "ERR"), 0, stop),
                     find(f"q_{way}", pin(way, "Q"), stop)]
    text = deck_text(f"{CELL} D before setup at {corner.name}", corner, [netlist], parts, stop, measures)
    crossings = [name for name in names(measures) if not name.startswith(("err_", "q_"))]
    found = simulate(text, folder, "setup_margin", names(measures), crossings)

    # D that the main flip-flop misses leaves the slave and the comparator still, so their crossings fail
    figures, values = [], {"margin": {}, "missed": []}
    for way, before in WAYS.items():
        output, error = found[f"q_{way}"], found[f"err_{way}"]
        if abs(output - (1 - before) * vdd) > LOW * vdd:
            values["missed"].append(way)
            figures.append(f"D {way} {placed(leads[way])} missed, Q {share(output, vdd)} "
                           f"ERR peak {share(error, vdd)}")
            continue
        delayed, settled, compared, opens = (required(found, f"{node}_{way}") - edge
                                             for node in ("td", "sb", "eq", "en"))
        values["margin"][way] = margin(opens, settled, compared)
        figures.append(f"D {way} {placed(leads[way])}, Td {ps(delayed)} sb {ps(settled)} "
                       f"eq {ps(compared)} en {ps(opens)} margin {ps(values['margin'][way])} "
                       f"ERR peak {share(error, vdd)}")
    if not values["margin"]:
        return Outcome(TITLES["setup_margin"], figures, False, values)
    way, value = least(values["margin"])
    figures.append(f"least margin {ps(value)} on D {way}")
    return Outcome(TITLES["setup_margin"], figures, not values["missed"] and positive(value), values)


def capture(netlist, flop_netlist, result, corner, folder):
    """D changes Td/2 after the edge, inside the window, and an rs_dff_1 on the same CLK with its D on ERR must
    take ERR as 1 at the next rising edge."""
    vdd = corner.vdd
    order, flop_order = ports(netlist, CELL), ports(flop_netlist, FLOP)
    ramp = plan.ramp(flop.CONSTRAINT_SLEWS[MIDDLE] * 1e-9)
    index = column(result, flop.CONSTRAINT_SLEWS[MIDDLE])
    delay = entry(result, ("delay_line", "rise", index), "Td")

    # each phase outlasts CLK to ERR, so the flop on the same clock meets its setup on ERR
    phase = max(entry(result, ("min_pulse_width", "high", index), "minimum high width"),
                entry(result, ("min_pulse_width", "low", index), "minimum low width"), delay + ramp + flop.PULSE_GAP)
    first = START + ramp / 2
    edges = [(first + number * phase, ramp) for number in range(4)]
    second = edges[2][0]
    stop = edges[3][0] - ramp / 2
    load = flop.CONSTRAINT_LOAD * 1e-12
    cell = Part("cell", CELL, flop.Source(0, edges), flop.Source(0, [(first + delay / 2, ramp)]), {"Q": load}, 0)
    checker = Part("flop", FLOP, loads={"Q": load}, nets={"CLK": "clk_cell", "D": "err_cell"})
    measures = [find("err", pin("cell", "ERR"), second), find("before", pin("flop", "Q"), second),
                find("captured", pin("flop", "Q"), stop)]
    text = deck_text(f"{CELL} ERR captured at {corner.name}", corner, [netlist, flop_netlist],
                     [(cell, order), (checker, flop_order)], stop, measures)
    found = simulate(text, folder, "capture", names(measures))
    passed = high(found["err"], vdd) and low(found["before"], vdd) and high(found["captured"], vdd)
    figures = [f"D {ps(delay / 2)} after the edge", f"ERR {share(found['err'], vdd)} at the next edge",
               f"rs_dff_1 Q {share(found['before'], vdd)} before it and {share(found['captured'], vdd)} after it"]
    return Outcome(TITLES["capture"], figures, passed, found)


def high_pulse(netlist, result, corner, folder):
    """An error arrives at the closing edge, edff.offset() before the latest hold of each D edge, with CLK high
    for the Liberty minimum high width at the middle constraint slew. ERR must be high at the next edge, where a
    flip-flop takes it; its level just after CLK falls is printed too. With CLK high edff.SHORT of that width ERR
    must stay low. Q holds the other value before the edge, as in the characteriser's search of the width. The
    same error with Q already at the captured value is printed with no verdict, since the hold is that of the
    first history and this one can close the window earlier."""
    vdd = corner.vdd
    order = ports(netlist, CELL)
    clock_ramp = plan.ramp(flop.CONSTRAINT_SLEWS[MIDDLE] * 1e-9)
    index = column(result, flop.CONSTRAINT_SLEWS[MIDDLE])
    width = entry(result, ("min_pulse_width", "high", index), "minimum high width")
    gap = max(entry(result, ("min_pulse_width", "low", index), "minimum low width"),
              clock_ramp + edff.ERR_SETTLE) + flop.PULSE_GAP

    parts, measures, arrivals, seconds = [], [], {}, []
    for way, before in WAYS.items():
        row, hold = latest_hold(result, way, index)
        data_ramp = plan.ramp(flop.CONSTRAINT_SLEWS[row] * 1e-9)
        arrivals[way] = hold - edff.offset(hold)
        edge = START + max(clock_ramp / 2, data_ramp / 2 - arrivals[way])
        for kind, length, held in (("full", width, 1 - before), ("short", edff.SHORT * width, 1 - before),
                                   ("held", width, before)):
            name = f"{kind}_{way}"
            falls = edge + length
            second = falls + gap
            clock = flop.Source(0, [(edge, clock_ramp), (falls, clock_ramp), (second, clock_ramp)])
            data = flop.Source(before, [(edge + arrivals[way], data_ramp)])
            loads = {"Q": flop.CONSTRAINT_LOAD * 1e-12, "ERR": flop.CONSTRAINT_LOAD * 1e-12}
            parts.append((Part(name, CELL, clock, data, loads, held), order))
            if kind == "full":
                measures += [find(f"after_{way}", pin(name, "ERR"), falls + clock_ramp / 2 + edff.ERR_SETTLE),
                             find(f"next_{way}", pin(name, "ERR"), second)]
            if kind == "held":
                measures.append(find(f"held_{way}", pin(name, "ERR"), second))
            seconds.append(second)
    stop = max(seconds) + clock_ramp
    measures += [peak(f"lost_{way}", pin(f"short_{way}", "ERR"), 0, stop) for way in WAYS]
    text = deck_text(f"{CELL} minimum high width at {corner.name}", corner, [netlist], parts, stop, measures)
    found = simulate(text, folder, "high_pulse", names(measures))

    figures, passed = [f"width {ps(width)}"], True
    for way in WAYS:
        after, following, lost = found[f"after_{way}"], found[f"next_{way}"], found[f"lost_{way}"]
        # ERR rises CLK to ERR after the edge, which can be after CLK has fallen, so the error counts as
        # latched where the next edge finds it high
        passed = passed and high(following, vdd) and low(lost, vdd)
        figures.append(f"D {way} {ps(arrivals[way])} after the edge, ERR {share(after, vdd)} after CLK falls and "
                       f"{share(following, vdd)} at the next edge, ERR peak {share(lost, vdd)} with CLK high "
                       f"{ps(edff.SHORT * width)}, ERR {share(found[f'held_{way}'], vdd)} at the next edge with Q "
                       f"already at the value (not judged)")
    return Outcome(TITLES["high_pulse"], figures, passed, found)


def low_pulse(netlist, result, corner, folder):
    """D changes edff.offset() after the latest hold of each D edge, on time for the next edge, and CLK is low
    for the Liberty minimum low width at the middle constraint slew. ERR must stay low and Q must take D. A low
    phase edff.SHORT of that width is reported with no verdict."""
    vdd = corner.vdd
    order = ports(netlist, CELL)
    clock_ramp = plan.ramp(flop.CONSTRAINT_SLEWS[MIDDLE] * 1e-9)
    index = column(result, flop.CONSTRAINT_SLEWS[MIDDLE])
    width = entry(result, ("min_pulse_width", "low", index), "minimum low width")
    delay = entry(result, ("delay_line", "rise", index), "Td")

    parts, measures, stops, arrivals = [], [], [], {}
    for way, before in WAYS.items():
        row, hold = latest_hold(result, way, index)
        data_ramp = plan.ramp(flop.CONSTRAINT_SLEWS[row] * 1e-9)
        arrivals[way] = hold + edff.offset(hold)
        edge = START + clock_ramp / 2
        falls = edge + arrivals[way] + (data_ramp + clock_ramp) / 2 + flop.PULSE_GAP
        for kind, length in (("full", width), ("short", edff.SHORT * width)):
            name = f"{kind}_{way}"
            second = falls + length
            last = second + delay + clock_ramp + flop.PULSE_GAP
            stop = last + clock_ramp / 2 + edff.ERR_SETTLE
            edges = [(edge, clock_ramp), (falls, clock_ramp), (second, clock_ramp), (last, clock_ramp)]
            data = flop.Source(before, [(edge + arrivals[way], data_ramp)])
            loads = {"Q": flop.CONSTRAINT_LOAD * 1e-12, "ERR": flop.CONSTRAINT_LOAD * 1e-12}
            parts.append((Part(name, CELL, flop.Source(0, edges, runts=True), data, loads, before), order))
            measures += [peak(f"err_{name}", pin(name, "ERR"), 0, stop), find(f"q_{name}", pin(name, "Q"), stop)]
            stops.append(stop)
    text = deck_text(f"{CELL} minimum low width at {corner.name}", corner, [netlist], parts, max(stops), measures)
    found = simulate(text, folder, "low_pulse", names(measures))

    figures, passed = [f"width {ps(width)}"], True
    for way, before in WAYS.items():
        for kind, length in (("full", width), ("short", edff.SHORT * width)):
            error, output = found[f"err_{kind}_{way}"], found[f"q_{kind}_{way}"]
            if kind == "full":
                passed = passed and low(error, vdd) and abs(output - (1 - before) * vdd) <= LOW * vdd
            figures.append(f"D {way} {ps(arrivals[way])} after the edge with CLK low {ps(length)}, "
                           f"ERR peak {share(error, vdd)} Q {share(output, vdd)}")
    return Outcome(TITLES["low_pulse"], figures, passed, found)


def clock_to_err(netlist, result, corner, folder):
    """CLK to ERR rising, and falling at the next edge, at one table point against the result's ERR arc. D
    rises edff.ARRIVAL of Td after CLK, inside the window, and returns after CLK falls, as in the
    characteriser, but the deck is read by ngspice's own .meas."""
    vdd, half = corner.vdd, corner.vdd / 2
    order = ports(netlist, CELL)
    slew, load = plan.SLEWS[POINT[0]], plan.LOADS[POINT[1]]
    index = column(result, slew)
    rising = entry(result, ("delay_line", "rise", index), "Td")
    falling = entry(result, ("delay_line", "fall", index), "Td of the falling edge")
    arcs = [arc for arc in result.get("arcs", []) if isinstance(arc, dict) and arc.get("output") == "ERR"]
    if len(arcs) != 1:
        raise RunError(f"the result has {len(arcs)} arcs to ERR")
    tables = {way: entry(arcs[0], (f"cell_{way}", *POINT), f"ERR {way} delay at {POINT}") for way in WAYS}

    point = plan.point("err", slew * 1e-9, load * 1e-12)
    ramp, fast = point.ramp, plan.ramp(plan.SLEWS[0] * 1e-9)
    first = START + ramp / 2
    falls = first + point.window + rising
    second = falls + point.window + falling
    stop = second + point.window + rising
    clock = flop.Source(0, [(first, ramp), (falls, ramp), (second, ramp)])
    data = flop.Source(0, [(first + edff.ARRIVAL * rising, fast), (falls + ramp / 2 + fast / 2, fast)])
    loads = {"Q": flop.CONSTRAINT_LOAD * 1e-12, "ERR": load * 1e-12}
    measures = [when("rise", pin("arc", "ERR"), half, "rise", first - ramp / 2, falls - ramp / 2, "last"),
                when("fall", pin("arc", "ERR"), half, "fall", second - ramp / 2, stop, "last"),
                find("raised", pin("arc", "ERR"), falls - ramp / 2), find("cleared", pin("arc", "ERR"), stop)]
    text = deck_text(f"{CELL} CLK to ERR at {corner.name}", corner, [netlist],
                     [(Part("arc", CELL, clock, data, loads, 0), order)], stop, measures)
    found = simulate(text, folder, "clock_to_err", names(measures))
    if not (high(found["raised"], vdd) and low(found["cleared"], vdd)):
        raise RunError(f"ERR is {share(found['raised'], vdd)} before CLK falls and {share(found['cleared'], vdd)} "
                       f"at the end, so it did not rise and fall")

    delays = {"rise": found["rise"] - first, "fall": found["fall"] - second}
    figures = [f"slew {slew:g} ns load {load:g} pF"]
    figures += [f"{way} {ps(delays[way])} against {ps(tables[way])} in the table" for way in WAYS]
    return Outcome(TITLES["clock_to_err"], figures, all(agrees(delays[way], tables[way]) for way in WAYS),
                   {"delay": delays, "table": tables})


def transitions(netlist, result, corner, folder, liberty=None):
    """Q and ERR transitions, rising and falling, at the slowest CLK slew of the tables with the lightest load on
    both, against the Liberty file, by default the one that the library ships. As in the characteriser, Q rises
    at the first edge and falls at the second with D settled long before each. At the third D rises edff.ARRIVAL
    of Td after the edge, inside the window, so that ERR rises with Q held, and at the fourth D is back on time
    and ERR falls. Each phase of CLK is a window of plan.point and Td long."""
    vdd = corner.vdd
    order = ports(netlist, CELL)
    liberty = LIBRARY / f"rift_{corner.name}.lib" if liberty is None else Path(liberty)
    slew, load = plan.SLEWS[-1], plan.LOADS[0]
    tables = {(output, way): liberty_entry(liberty, CELL, output, f"{way}_transition", slew, load)
              for output, way in EDGES}
    index = column(result, flop.CONSTRAINT_SLEWS[LAST])
    rising = entry(result, ("delay_line", "rise", index), "Td")
    falling = entry(result, ("delay_line", "fall", index), "Td of the falling edge")

    point = plan.point("transitions", slew * 1e-9, load * 1e-12)
    ramp, fast = point.ramp, plan.ramp(plan.SLEWS[0] * 1e-9)
    edges = [START + ramp / 2]
    for number in range(1, 8):
        edges.append(edges[-1] + point.window + (rising if number % 2 else falling))
    stop = edges[-1]
    settled = [(edges[1] + ramp / 2 + fast / 2, fast), (edges[4] + edff.ARRIVAL * rising, fast),
               (edges[5] + ramp / 2 + fast / 2, fast)]
    part = Part("edge", CELL, flop.Source(0, [(at, ramp) for at in edges[:-1]]), flop.Source(1, settled),
                {output: load * 1e-12 for output in ("Q", "ERR")}, 0)
    lower, upper = plan.THRESHOLDS["slew_lower"] * vdd, plan.THRESHOLDS["slew_upper"] * vdd
    measures = []
    for (output, way), number in EDGES.items():
        start, end = edges[number] - ramp / 2, edges[number + 1] - ramp / 2
        node = pin("edge", output)
        measures += [when(f"{output}_{way}_lower", node, lower, way, start, end, "last"),
                     when(f"{output}_{way}_upper", node, upper, way, start, end, "last"),
                     find(f"{output}_{way}_end", node, end)]
    text = deck_text(f"{CELL} output transitions at {corner.name}", corner, [netlist], [(part, order)], stop,
                     measures, FINE)
    values = slopes(simulate(text, folder, "transitions", names(measures)), vdd)

    figures = [f"CLK slew {slew:g} ns, load {load:g} pF on Q and ERR"]
    figures += [f"{output} {way} {values[output, way] * 1e12:.1f} ps against {tables[output, way] * 1e12:.1f} ps in "
                f"the Liberty file" for output, way in EDGES]
    passed = all(agrees(values[key], tables[key]) for key in EDGES)
    return Outcome(TITLES["transitions"], figures, passed, {"transition": values, "table": tables})


def slopes(found, vdd):
    """The 20 to 80 % transition (s) of each output edge of EDGES from its measures. Each edge must end at the
    rail that it moves to."""
    values = {}
    for output, way in EDGES:
        level = found[f"{output}_{way}_end"]
        if not (high(level, vdd) if way == "rise" else low(level, vdd)):
            raise RunError(f"{output} is {share(level, vdd)} at the end of its {way} window, so it did not {way}")
        lower, upper = found[f"{output}_{way}_lower"], found[f"{output}_{way}_upper"]
        values[output, way] = upper - lower if way == "rise" else lower - upper
    return values


RUNS = {"setup_margin": setup_margin, "capture": capture, "high_pulse": high_pulse, "low_pulse": low_pulse,
        "clock_to_err": clock_to_err, "transitions": transitions}


def run(name, netlist, flop_netlist, result, corner, folder):
    folder = Path(folder) / name
    if name == "capture":
        return capture(netlist, flop_netlist, result, corner, folder)
    return RUNS[name](netlist, result, corner, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="edff_runs")
    parser.add_argument("netlist")
    parser.add_argument("result")
    parser.add_argument("--corner", choices=sorted(CORNERS), required=True)
    parser.add_argument("--dff", default=str(FLOP_NETLIST), help="netlist of rs_dff_1, the extracted one by default")
    parser.add_argument("--run", action="append", choices=RUNS, help="one run, which may be repeated; every run "
                        "by default")
    parser.add_argument("--folder", help="where the decks and logs are kept; a temporary folder by default")
    args = parser.parse_args(argv)
    corner = CORNERS[args.corner]
    try:
        result = load_result(args.result, corner)
    except RunError as error:
        print(f"edff_runs: {error}", file=sys.stderr)
        return 1

    status = 0
    with tempfile.TemporaryDirectory(prefix="edff_runs_") as scratch:
        for name in args.run or RUNS:
            try:
                outcome = run(name, args.netlist, args.dff, result, corner, args.folder or scratch)
            except tools.ToolError as error:
                print(f"{TITLES[name]} {corner.name}: {error}, FAIL", flush=True)
                status = 1
                continue
            print(outcome.line(corner.name), flush=True)
            if not outcome.passed:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
