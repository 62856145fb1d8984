import json
import math
import os
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import devices, flow
from .char import deck, measure
from .netlist import SUPPLIES
from .rules import snap
from .study_report import KIT as KIT_ROW, StudyError
from .suite import config_text
from .tools import workers

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ROOT / "cells" / "study"
BENCHES = ROOT / "benches"
NAME = "xor_study"
KIT = "sky130_fd_sc_hd__xor2_1"
KIT_LEF = Path("libs.ref") / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
TAP = "rs_tap_1"
LIBRARY_CELL = "rs_xor2_1"
CORNERS = ("tt", "ss")


@dataclass(frozen=True)
class Topology:
    name: str
    cell: str
    source: str

    @property
    def library_cell(self):
        return "xl_" + self.name


TOPOLOGIES = {
    "cmos12": Topology("cmos12", "xs_cmos12", "xor_cmos12"),
    "tg8": Topology("tg8", "xs_tg8", "xor_tg8"),
    "dpl10": Topology("dpl10", "xs_dpl10", "xor_dpl10"),
}
DISSERTATION = "dissertation"
LIBRARY = "library"
SIZINGS = (DISSERTATION, LIBRARY)


def cell_name(topology, sizing):
    entry = TOPOLOGIES[topology]
    return entry.cell if sizing == DISSERTATION else entry.library_cell

# pfet widths of the ratio sweep, as multiples of the nfet, in 10 nm steps
SWEEP = (2.5, 3.3)
SWEEP_STEP = 0.01
WIDTHS = ("wn", "wp", "wn2", "wp2")

# one entry per transition of the stimulus: time, input, input rises, output rises
EDGES = ((2e-9, "b", True, True), (4e-9, "a", True, False), (6e-9, "b", False, True), (8e-9, "b", True, False),
         (10e-9, "a", False, True), (12e-9, "b", False, False), (14e-9, "a", True, True), (16e-9, "a", False, False))
STATES = ((0.0, "00"), (2e-9, "01"), (4e-9, "11"), (6e-9, "10"), (8e-9, "11"), (10e-9, "01"), (12e-9, "00"),
          (14e-9, "10"), (16e-9, "00"))
STOP = 18e-9
ENERGY_FROM = 1e-9
SIM_STEP = 2e-12
SWINGS = ((0.1, 0.9), (0.2, 0.8), (0.3, 0.7))
PROBES = ["v(a)", "v(b)", "v(out)", "i(vddxor)", "i(vddi)"]


def parse_topologies(text):
    names = [name.strip() for name in str(text).split(",") if name.strip()]
    if not names:
        raise StudyError(f"no topology named (known: {', '.join(TOPOLOGIES)})")
    unknown = [name for name in names if name not in TOPOLOGIES]
    if unknown:
        raise StudyError(f"unknown topology {', '.join(unknown)} (known: {', '.join(TOPOLOGIES)})")
    if len(set(names)) != len(names):
        raise StudyError(f"a topology is named twice in {text}")
    return names


def fill(template, values):
    text = Path(template).read_text() if isinstance(template, Path) else template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise StudyError(f"bench template leaves {', '.join(left)} unfilled")
    return text


def corner_values(name):
    corner = flow.corner_data(name)
    return corner, {"MODELS": deck.models(corner.process).split('"')[1], "PROCESS": corner.process,
                    "TEMP": f"{corner.temp:g}", "VDD": f"{corner.vdd:g}"}


# ratio

def ratio_deck(wn, corner="tt"):
    _, values = corner_values(corner)
    first = round(SWEEP[0] * wn, 2)
    steps = int(round((SWEEP[1] - SWEEP[0]) * wn / SWEEP_STEP)) + 1
    vdd = float(values["VDD"])
    values |= {"WN": f"{wn:g}", "WP_FIRST": f"{first:g}", "WP_STEP": f"{SWEEP_STEP:g}", "STEPS": steps,
               "LOWER": f"{0.2 * vdd:g}", "UPPER": f"{0.8 * vdd:g}"}
    return fill(BENCHES / "pn_ratio.sp", values), steps


def read_sweep(text, source, steps):
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "sweep":
            continue
        try:
            width, rise, fall = (float(word) for word in words[1:])
        except ValueError:
            raise StudyError(f"{source}, line {number}: cannot read {line.strip()!r}") from None
        if not all(map(math.isfinite, (width, rise, fall))) or rise <= 0 or fall <= 0:
            raise StudyError(f"{source}, line {number}: {line.strip()!r} holds a transition time that is not positive")
        points.append({"wp_um": round(width, 4), "rise_ps": rise * 1e12, "fall_ps": fall * 1e12})
    if len(points) != steps:
        raise StudyError(f"{source}: {len(points)} sweep points, expected {steps}")
    return points


def pick(points, wn):
    """The sweep point whose rise and fall times are closest; the narrower pfet among equals."""
    if len(points) < 3:
        raise StudyError(f"a sweep of {len(points)} points cannot bracket the ratio")
    ordered = sorted(points, key=lambda point: point["wp_um"])
    best = min(ordered, key=lambda point: (abs(point["rise_ps"] - point["fall_ps"]), point["wp_um"]))
    if best is ordered[0] or best is ordered[-1]:
        raise StudyError(f"rise and fall are closest at wp {best['wp_um']:g} um, the end of the sweep "
                         f"{ordered[0]['wp_um']:g} to {ordered[-1]['wp_um']:g} um, so the ratio is not bracketed")
    return {"ratio": best["wp_um"] / wn, "wn_um": wn, "wp_um": best["wp_um"], "corner": "tt",
            "points": [dict(point, chosen=point is best) for point in ordered]}


# sizing

def widths(wn, wp):
    return {"wn": wn, "wp": wp, "wn2": 2 * wn, "wp2": 2 * wp}


def library_width(device, inner, rules):
    """One finger. Series and pass devices take the widest split column that stands beside another, so
    that any two of them can; inverters, whose channel reaches a supply, take a full finger."""
    drain, _, source, _ = device["nets"]
    split = dict(zip("np", devices.split_fingers(rules)))
    full = {"n": rules.devices.nfet_finger[1], "p": rules.devices.pfet_finger[1]}
    if drain in inner or source in inner or not {drain, source} & {"VGND", "VPWR"}:
        return split[device["kind"]]
    return full[device["kind"]]


def size(source, cell, wn, wp, rules, sizing=DISSERTATION):
    """The schematic of one arrangement with its widths filled in. At the dissertation's sizing each device
    is folded to its band, and a folded series stack becomes parallel stacks, so its inner nodes need no
    contact; at the library sizing every device is one finger."""
    if sizing not in SIZINGS:
        raise StudyError(f"unknown sizing {sizing} (known: {', '.join(SIZINGS)})")
    values = widths(wn, wp)
    lines = Path(source).read_text().splitlines()
    title = f"* {cell}: generated by rift xor-study from cells/study/{Path(source).name}, wn {wn:g} um, wp {wp:g} um"
    if sizing == LIBRARY:
        title = f"* {cell}: generated by rift xor-study from cells/study/{Path(source).name} at the library sizing"
    found, ports, head = [], None, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            # both sizings are drawn from the one schematic, which names the dissertation's cell
            expected = "xs_" + cell[3:] if sizing == LIBRARY and cell.startswith("xl_") else cell
            if words[1] != expected:
                raise StudyError(f"{source}: the subcircuit is {words[1]}, expected {expected}")
            ports, head = words[2:], " ".join([words[0], cell, *words[2:]])
        elif words[0].lower() == ".ends":
            break
        elif words[0][0] in "xX":
            positional, sizes_given = words[1:6], words[6:]
            if (len(words) < 7 or any("=" in word for word in positional)
                    or any("=" not in word for word in sizes_given)):
                raise StudyError(f"{source}: device line is not drain, gate, source, body, model and sizes: {line}")
            params = dict(word.split("=", 1) for word in sizes_given)
            if params.get("w") not in values:
                raise StudyError(f"{source}: device {words[0]} has w={params.get('w')}, not one of {', '.join(WIDTHS)}")
            found.append({"name": words[0], "nets": words[1:5], "model": words[5], "w": values[params["w"]],
                          "l": params.get("l", "0.15")})
        else:
            raise StudyError(f"{source}: cannot read line: {line}")
    if ports is None:
        raise StudyError(f"{source}: no .subckt line")

    kinds = {rules.devices.nfet: "n", rules.devices.pfet: "p"}
    diffusion = {}
    for device in found:
        if device["model"] not in kinds:
            raise StudyError(f"{source}: device {device['name']} uses model {device['model']}")
        device["kind"] = kinds[device["model"]]
        for net in (device["nets"][0], device["nets"][2]):
            diffusion.setdefault(net, []).append(device)
    gates = {device["nets"][1] for device in found}
    inner = {net for net, users in diffusion.items()
             if net not in ports and net not in gates and len(users) == 2 and users[0]["kind"] == users[1]["kind"]}

    out, sizes = [title, head], []
    for device in found:
        low, high = rules.devices.nfet_finger if device["kind"] == "n" else rules.devices.pfet_finger
        if sizing == LIBRARY:
            device["w"] = library_width(device, inner, rules)
        fingers = max(1, math.ceil(round(device["w"] / high, 9)))
        finger = snap(device["w"] / fingers, rules.grid)
        if finger < low - 1e-9 or finger > high + 1e-9:
            raise StudyError(f"{cell}: device {device['name']} of {device['w']:g} um folds into {fingers} "
                             f"fingers of {finger:g} um, outside {low:g} to {high:g} um")
        drain, gate, source_net, body = device["nets"]
        stacked = [net for net in (drain, source_net) if net in inner]
        if len(stacked) > 1:
            raise StudyError(f"{cell}: device {device['name']} sits inside a stack of three, which is not folded")
        sizes.append({"device": device["name"], "kind": device["kind"], "w_um": round(fingers * finger, 4),
                      "fingers": fingers, "finger_um": finger, "stack": bool(stacked)})
        for index in range(fingers):
            name = device["name"] if fingers == 1 else f"{device['name']}_{index}"
            nets = [f"{net}_{index}" if net in inner and fingers > 1 else net for net in (drain, gate, source_net)]
            out.append(f"{name} {' '.join(nets)} {body} {device['model']} w={finger:g} l={device['l']}")
    fingers_of = {entry["device"]: entry["fingers"] for entry in sizes}
    for net in sorted(inner):
        if len({fingers_of[user["name"]] for user in diffusion[net]}) != 1:
            raise StudyError(f"{cell}: the stack on {net} folds its devices into different finger counts")
    out.append(".ends")
    return "\n".join(out) + "\n", sizes


def channels(path):
    """(drain, source) of every transistor of a SPICE netlist, and its .subckt ports."""
    pairs, ports = [], None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "xXmM" and len(words) > 5 and "fet" in words[5]:
            pairs.append((words[1], words[3]))
    if ports is None:
        raise StudyError(f"{path}: no .subckt line")
    if not pairs:
        raise StudyError(f"{path}: no transistor")
    return pairs, ports


def output_driver(pairs, ports, output="X"):
    """What drives the output through a channel: 'supply', or the inputs reached without passing a gate."""
    inputs = [port for port in ports if port != output and port not in SUPPLIES]
    seen, queue, reached = {output}, [output], set()
    while queue:
        net = queue.pop()
        for drain, source in pairs:
            for here, there in ((drain, source), (source, drain)):
                if here != net or there in seen:
                    continue
                seen.add(there)
                if there in inputs:
                    reached.add(there)
                elif there not in SUPPLIES:
                    queue.append(there)
    if reached:
        return "input " + " and ".join(sorted(reached))
    if not seen & {"VPWR", "VGND"}:
        raise StudyError(f"{output} reaches no supply and no input through a channel")
    return "supply"


# drawing and extraction

def draw(topology, sizing, wn, wp, build, rules_path=None):
    """One worker: sizes, draws and writes the views of one study cell."""
    from . import rules as rule_table
    rules = rule_table.load(rules_path) if rules_path else rule_table.load()
    entry = TOPOLOGIES[topology]
    cell = cell_name(topology, sizing)
    cells_dir = Path(build) / "cells"
    text, sizes = size(SOURCES / f"{entry.source}.spice", cell, wn, wp, rules, sizing)
    (cells_dir / f"{cell}.spice").write_text(text)
    shutil.copy(SOURCES / f"{cell}.py", cells_dir / f"{cell}.py")
    start = time.process_time()
    layout = flow.generate(cell, rules, cells_dir)
    flow.write_views(layout, rules, build, cells_dir, with_mag=False)
    pairs, ports = channels(cells_dir / f"{cell}.spice")
    return {"topology": topology, "sizing": sizing, "cell": cell, "sizes": sizes,
            "driver": output_driver(pairs, ports), "sites": layout.info["placement"].sites,
            "width": layout.width, "height": layout.height, "cpu": time.process_time() - start}


def extract(cells, build, log):
    config = Path(build) / f"{NAME}.toml"
    config.write_text(config_text(cells, build, Path(build) / "cells", name=NAME))
    return flow.extract(list(cells) + [KIT], Path(build).parent, log, flow.project_path(config), defines=False)


def drc(cells, build, log, timeout=900):
    """signoff's drc on the study cells, so that the areas reported are those of clean cells."""
    from .suite import run_signoff
    config = Path(build) / f"{NAME}.toml"
    out = Path(build).parent / "signoff" / NAME
    report = out / "report.json"
    report.unlink(missing_ok=True)
    command = ["signoff", "run", flow.project_path(config), "--out", flow.project_path(out), "--only", "drc"]
    log(" ".join(command))
    output, code, problem = run_signoff(command, timeout)
    if code is None or code > 1:
        raise StudyError(f"signoff drc on the study cells: {problem}\n{output.strip()[-2000:]}")
    return drc_failures(report, cells)


def drc_failures(path, cells):
    """{cell: what signoff's drc says of it} for every named cell that is not clean; a missing or
    garbled report, or a cell with no item, fails."""
    path = Path(path)
    try:
        items = json.loads(path.read_text())["checks"]["drc"]["items"]
        if not isinstance(items, list):
            raise TypeError("items is not a list")
    except FileNotFoundError:
        raise StudyError(f"{path} not found, so the study cells' drc is unknown") from None
    except (ValueError, KeyError, TypeError) as error:
        raise StudyError(f"{path}: no drc items ({error})") from None
    failures = {}
    for cell in cells:
        own = [item for item in items if isinstance(item, dict) and item.get("name") == cell]
        if not own:
            raise StudyError(f"{path}: the drc check has no item for {cell}")
        if own[0].get("status") != "pass":
            failures[cell] = f"{own[0].get('status', 'no status')}: {own[0].get('text', '')}".strip()
    return failures


def restoring(levels, vdd):
    """'yes' when the output misses 10 % or 90 % of VDD at any corner, from {corner: (low, high)}."""
    marks = []
    for corner in CORNERS:
        if corner not in levels or levels[corner] is None or None in levels[corner]:
            raise StudyError(f"no output levels at {corner}, so the restoring mark is unknown")
        low, high = levels[corner]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (low, high)):
            raise StudyError(f"output levels {low!r} and {high!r} at {corner} are not numbers")
        marks.append(low > 0.1 * vdd[corner] or high < 0.9 * vdd[corner])
    return "yes" if any(marks) else "no"


def kit_area(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read the kit's LEF {path}: {error.strerror}") from None
    block = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.M | re.S)
    if not block:
        raise StudyError(f"{path}: no MACRO {name}")
    found = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", block.group(1), re.M)
    if not found:
        raise StudyError(f"{path}: MACRO {name} has no SIZE")
    return float(found.group(1)) * float(found.group(2))


def library_match(sized_text, library_path, rules):
    """How the library cell's schematic differs from the winner as sized; empty when they agree."""
    from .netlist import NetlistError, parse, read
    try:
        library = read(library_path, rules)
        sized = parse(sized_text, rules, "the winner as sized")
    except NetlistError as error:
        raise StudyError(str(error)) from None

    def table(netlist):
        return {device.name: (device.model, device.drain, device.gate, device.source, device.body,
                              round(device.w, 4), round(device.l, 4)) for device in netlist.devices}

    found, wanted = table(library), table(sized)
    differences = [f"{name} is missing" for name in sorted(set(wanted) - set(found))]
    differences += [f"{name} is not in the winner" for name in sorted(set(found) - set(wanted))]
    for name in sorted(set(found) & set(wanted)):
        if found[name] != wanted[name]:
            differences.append(f"{name} is {' '.join(map(str, found[name][1:]))}, "
                               f"the winner's {' '.join(map(str, wanted[name][1:]))}")
    if library.ports != sized.ports:
        differences.append(f"ports {' '.join(library.ports)} against {' '.join(sized.ports)}")
    return differences


# bench

def job(cell, corner, folder):
    return deck.Job(f"{cell}_{corner.name}", cell, corner, "bench", Path(folder), [])


def states_text(vdd):
    lines = []
    for state in ("00", "01", "10", "11"):
        lines += [f"alterparam a00={state[0]}", f"alterparam b00={state[1]}", "reset", "op",
                  f"let leak_xor_{state} = {vdd:g} * -i(vddxor)", f"let leak_in_{state} = {vdd:g} * -i(vddi)",
                  f"print leak_xor_{state} leak_in_{state}", "destroy all"]
    return "\n".join(lines) + "\n"


def prepare(cell, corner, netlist, wn, wp, folder):
    corner_data, values = corner_values(corner)
    text = fill(BENCHES / "xor_study.sp", values | {"CELL": cell, "CORNER": corner, "WN": f"{wn:g}",
                                                    "WP": f"{wp:g}", "STEP": f"{SIM_STEP:g}",
                                                    "STATES": states_text(corner_data.vdd)})
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(deck.SPICEINIT)
    shutil.copy(netlist, folder / "dut.spice")
    planned = job(cell, corner_data, folder)
    planned.deck.write_text(text)
    return planned


def levels(waves, vdd):
    """(highest low, lowest high) of the output, each taken just before the next edge."""
    lows, highs = [], []
    for (_, state), end in zip(STATES, [moment for moment, _ in STATES[1:]] + [STOP]):
        value = float(np.interp(end - 0.02e-9, waves.time, waves["v(out)"]))
        (highs if state[0] != state[1] else lows).append(value)
    return max(lows), min(highs)


def energy(waves, vdd, leak, start=ENERGY_FROM, stop=STOP):
    """Energy from the gate's and the input drivers' supplies over the sequence, less their leakage."""
    inside = (waves.time >= start) & (waves.time <= stop)
    moments = waves.time[inside]
    if len(moments) < 3:
        raise measure.MeasureError(f"{waves.source}: fewer than 3 samples between {start:g} and {stop:g} s")
    delivered = -(waves["i(vddxor)"][inside] + waves["i(vddi)"][inside])
    drawn = vdd * float(np.sum((delivered[1:] + delivered[:-1]) / 2 * np.diff(moments)))
    standing = 0.0
    for (begin, state), end in zip(STATES, [moment for moment, _ in STATES[1:]] + [STOP]):
        overlap = min(end, stop) - max(begin, start)
        if overlap > 0:
            standing += leak[state] * overlap
    return drawn - standing


def figures(waves, vdd, leak_xor, leak_in):
    delays, slews = [], []
    low, high = levels(waves, vdd)
    reached = [low <= lower * vdd and high >= upper * vdd for lower, upper in SWINGS]
    for at, pin, input_rising, output_rising in EDGES:
        stop = at + 2e-9
        cause = measure.crossing(waves, f"v({pin})", vdd / 2, input_rising, at, stop)
        effect = measure.crossing(waves, "v(out)", vdd / 2, output_rising, at, stop, last=True)
        delays.append(effect - cause)
        if reached[1]:
            first, second = (0.2 * vdd, 0.8 * vdd) if output_rising else (0.8 * vdd, 0.2 * vdd)
            begin = measure.crossing(waves, "v(out)", first, output_rising, at, stop, last=True)
            end = measure.crossing(waves, "v(out)", second, output_rising, at, stop, last=True)
            slews.append(end - begin)
    if min(delays) <= 0:
        raise measure.MeasureError(f"{waves.source}: the output moves before its input, a delay of {min(delays):g} s")
    leak = {state: leak_xor[state] + leak_in[state] for state in leak_xor}
    return {"delays": delays, "delay_worst": max(delays), "delay_mean": sum(delays) / len(delays),
            "transition_worst": max(slews) if slews else None, "swings": reached, "high": high, "low": low,
            "energy": energy(waves, vdd, leak), "leakage": dict(leak_xor)}


def measure_job(bench, vdd):
    text = measure.read_log(bench.log)
    values = measure.printed(text, str(bench.log))
    leak_xor, leak_in = {}, {}
    for state in ("00", "01", "10", "11"):
        for prefix, found in (("leak_xor_", leak_xor), ("leak_in_", leak_in)):
            name = prefix + state
            if len(values.get(name, [])) != 1:
                raise measure.MeasureError(f"{bench.log}: {len(values.get(name, []))} values of {name}, expected 1")
            found[state] = values[name][0]
    waves = measure.read_waves(bench.folder / "waves.txt", PROBES)
    if waves.time[-1] < STOP * (1 - 1e-9):
        raise measure.MeasureError(f"{waves.source}: ends at {waves.time[-1]:g} s, before {STOP:g} s")
    return figures(waves, vdd, leak_xor, leak_in)


def row(cell, topology, sizing, corner, vdd, count, area, driver, restoring, found):
    def significant(value, digits=4):
        return float(f"{value:.{digits}g}")

    swings = ["yes" if flag else "no" for flag in found["swings"]]
    transition = found["transition_worst"]
    return {"cell": cell, "topology": topology, "sizing": sizing, "corner": corner, "vdd_v": vdd,
            "transistors": count, "area_um2": round(area, 4), "output_driver": driver, "restoring": restoring,
            "delay_worst_ps": round(found["delay_worst"] * 1e12, 1),
            "delay_mean_ps": round(found["delay_mean"] * 1e12, 1),
            "transition_worst_ps": "" if transition is None else round(transition * 1e12, 1),
            "swing_10_90": swings[0], "swing_20_80": swings[1], "swing_30_70": swings[2],
            "high_v": round(found["high"], 3), "low_v": round(found["low"], 3),
            "energy_fj": round(found["energy"] * 1e15, 1),
            **{f"leakage_{state}_nw": significant(found["leakage"][state] * 1e9, 3) for state in ("00", "01", "10", "11")}}


# the whole study

def run(topologies, build, jobs, log, rules_path=None):
    from . import rules as rule_table
    from .study_report import rank, read_csv, report, write_csv, write_report
    from .views import lef

    names = parse_topologies(topologies)
    rules = rule_table.load(rules_path) if rules_path else rule_table.load()
    build = Path(build) / "study"
    if build.exists():
        shutil.rmtree(build)
    (build / "cells").mkdir(parents=True)
    (build / "ratio").mkdir()
    start = time.time()
    wn = rules.devices.nfet_finger[0]

    log(f"[{time.time() - start:6.1f} s] P to N ratio at tt, wn {wn:g} um")
    text, steps = ratio_deck(wn)
    ratio_job = job("pn_ratio", corner_values("tt")[0], build / "ratio")
    (ratio_job.folder / ".spiceinit").write_text(deck.SPICEINIT)
    ratio_job.deck.write_text(text)
    deck.run(ratio_job)
    sweep = pick(read_sweep(measure.read_log(ratio_job.log), str(ratio_job.log), steps), wn)
    wp = sweep["wp_um"]
    log(f"[{time.time() - start:6.1f} s] ratio {sweep['ratio']:.2f} (wp {wp:g} um)")

    lef.write(lef.site(rules), build / "lef" / "rs_site.lef")
    flow.write_views(flow.generate(TAP, rules), rules, build, with_mag=False)
    keys = [(name, sizing) for sizing in SIZINGS for name in names]
    drawn = {}
    with workers(min(jobs, len(keys))) as pool:
        futures = {key: pool.submit(draw, *key, wn, wp, str(build), rules_path) for key in keys}
        for (name, sizing), future in futures.items():
            try:
                drawn[name, sizing] = future.result()
            except flow.RouteMiss as miss:
                raise StudyError(f"{name} at the {sizing} sizing: {miss}; see rift cell {cell_name(name, sizing)} "
                                 f"--from {build / 'cells'} --show-router") from None
            info = drawn[name, sizing]
            log(f"[{time.time() - start:6.1f} s] drew {info['cell']} in {info['sites']} sites ({info['cpu']:.1f} CPU s)")

    study_cells = [drawn[key]["cell"] for key in keys]
    netlists_found = extract(study_cells, build, log)
    log(f"[{time.time() - start:6.1f} s] extracted")
    failures = drc(study_cells, build, log)
    if failures:
        raise StudyError("signoff's drc fails on " + "; ".join(f"{cell} ({why})" for cell, why in failures.items()))
    log(f"[{time.time() - start:6.1f} s] {len(study_cells)} study cells clean in signoff's drc")

    cells = [(drawn[key]["cell"], key) for key in keys] + [(KIT, (KIT_ROW, KIT_ROW))]
    planned = {(cell, corner): prepare(cell, corner, netlists_found[cell], wn, wp, build / "sim" / f"{cell}_{corner}")
               for cell, _ in cells for corner in CORNERS}
    seconds = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        try:
            futures = {key: pool.submit(deck.run, bench) for key, bench in planned.items()}
            for key, future in futures.items():
                seconds[key] = future.result()
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    log(f"[{time.time() - start:6.1f} s] {len(planned)} bench runs, {sum(seconds.values()):.1f} CPU s")

    kit_lef = Path(os.environ.get("PDK_ROOT", "")) / os.environ.get("PDK", "sky130A") / KIT_LEF
    rows = []
    for cell, (topology, sizing) in cells:
        if topology == KIT_ROW:
            pairs, ports = channels(netlists_found[KIT])
            area, count, driver = kit_area(kit_lef, KIT), len(pairs), output_driver(pairs, ports)
        else:
            info = drawn[topology, sizing]
            area, count, driver = info["width"] * info["height"], len(info["sizes"]), info["driver"]
        found, vdd = {}, {}
        for corner in CORNERS:
            corner_data, _ = corner_values(corner)
            found[corner], vdd[corner] = measure_job(planned[cell, corner], corner_data.vdd), corner_data.vdd
        mark = restoring({corner: (found[corner]["low"], found[corner]["high"]) for corner in CORNERS}, vdd)
        for corner in CORNERS:
            rows.append(row(cell, topology, sizing, corner, vdd[corner], count, area, driver, mark, found[corner]))

    csv_path = build / f"{NAME}.csv"
    write_csv(rows, csv_path)
    sizes = {key: drawn[key]["sizes"] for key in keys}
    rows = read_csv(csv_path)
    write_report(report(rows, sweep, sizes), build / f"{NAME}.md")
    log(f"[{time.time() - start:6.1f} s] wrote {csv_path} and {build / (NAME + '.md')}")

    if set(names) != set(TOPOLOGIES):
        log(f"only {', '.join(names)} were run, so {LIBRARY_CELL} is not compared with the winner")
        return 0
    winner = rank(rows, LIBRARY).winner
    if winner is None:
        raise StudyError(f"no topology is ranked at the {LIBRARY} sizing, so {LIBRARY_CELL} has no winner to follow")
    cell = cell_name(winner, LIBRARY)
    sized = (build / "cells" / f"{cell}.spice").read_text().replace(cell, LIBRARY_CELL)
    differences = library_match(sized, ROOT / "cells" / f"{LIBRARY_CELL}.spice", rules)
    if differences:
        raise StudyError(f"cells/{LIBRARY_CELL}.spice is not {winner}, the winner at the {LIBRARY} sizing, as "
                         "sized: " + "; ".join(differences))
    log(f"{LIBRARY_CELL} is {winner}, the winner at the {LIBRARY} sizing, as sized")
    return 0
