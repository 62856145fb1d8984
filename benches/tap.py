# Signoff's extraction of rs_tap_1 holds only a capacitor, and Magic's resistance
# extraction crashes on a cell with no transistor. The bench therefore reads the drawn
# contacts and li1 from the GDS and builds each tie as a ladder of the kit's own contact
# and sheet resistor models, which ngspice solves at the corner that signoff sets. A tie
# runs from its tap diffusion, taken as one node, to the rail label, so the spread through
# the well or substrate beyond the tap is not in the figure.
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

# import rift from this tree, because in signoff's fault copies the venv's install points at the original
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rift import rules as rule_table

TEST_VOLTS = 0.1
SHUNT_OHMS = 1e12
LI1_MODEL = "sky130_fd_pr__res_generic_l1"
MET1_MODEL = "sky130_fd_pr__res_generic_m1"
MCON_MODEL = "mrcl1"
LAYERS = ("tap", "licon", "li1", "mcon", "met1", "met1_label", "nsdm", "psdm", "nwell")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kind:
    name: str
    implant: str
    rail: str
    contact_model: str
    in_well: bool


KINDS = (
    Kind("substrate", "psdm", "VGND", "mrcp", False),
    Kind("well", "nsdm", "VPWR", "mrcn", True),
)


@dataclass
class Tie:
    kind: Kind
    column: float = 0.0
    contacts: list = field(default_factory=list)
    mcons: list = field(default_factory=list)
    port: tuple = (0.0, 0.0)
    rail: list = field(default_factory=list)


# layout

def read_layout(path, cell_name, rules):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"layout {path} not found")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:
        raise BenchError(f"layout {path} could not be read: {error}") from None
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise BenchError(f"layout {path} has no cell {cell_name}")
    numbers = {tuple(getattr(rules.layers, name)): name for name in LAYERS}
    shapes = {name: [] for name in LAYERS}
    for polygon in cells[cell_name].get_polygons():
        name = numbers.get((polygon.layer, polygon.datatype))
        if name:
            shapes[name].append(polygon.points)
    labels = []
    for label in cells[cell_name].get_labels():
        if numbers.get((label.layer, label.texttype)) == "met1_label":
            labels.append((label.text, float(label.origin[0]), float(label.origin[1])))
    return shapes, labels


def centre(points):
    low, high = points.min(axis=0), points.max(axis=0)
    return float((low[0] + high[0]) / 2), float((low[1] + high[1]) / 2)


def inside(point, polygons):
    return bool(polygons) and gdstk.inside([point], list(polygons))[0]


def find_ties(shapes, labels, rules):
    grid = rules.grid
    taps = {}
    for points in shapes["tap"]:
        middle = centre(points)
        kinds = [kind for kind in KINDS if inside(middle, shapes[kind.implant])]
        if len(kinds) != 1:
            raise BenchError(f"tap at {middle} lies in {len(kinds)} implants")
        kind = kinds[0]
        if inside(middle, shapes["nwell"]) != kind.in_well:
            where = "outside" if kind.in_well else "inside"
            raise BenchError(f"{kind.name} tap at {middle} lies {where} the nwell")
        if kind.name in taps:
            raise BenchError(f"more than one {kind.name} tap; the bench reads one of each")
        taps[kind.name] = points

    ties = []
    for kind in KINDS:
        if kind.name not in taps:
            raise BenchError(f"no {kind.name} tap in the layout")
        tie = Tie(kind)
        tie.contacts = sorted(centre(points) for points in shapes["licon"]
                              if inside(centre(points), [taps[kind.name]]))
        ports = [(x, y) for text, x, y in labels if text == kind.rail]
        if len(ports) != 1:
            raise BenchError(f"{len(ports)} met1 labels {kind.rail}, expected one")
        tie.port = ports[0]
        tie.rail = [points for points in shapes["met1"] if inside(tie.port, [points])]
        if not tie.rail:
            raise BenchError(f"label {kind.rail} lies on no met1")
        if tie.contacts:
            columns = {round(x / grid) for x, _ in tie.contacts}
            if len(columns) != 1:
                raise BenchError(f"the {kind.name} contacts are not in one column")
            tie.column = tie.contacts[0][0]
            for points in shapes["mcon"]:
                low, high = points.min(axis=0), points.max(axis=0)
                x, y = centre(points)
                if low[0] <= tie.column <= high[0] and inside((x, y), tie.rail):
                    tie.mcons.append((x, y))
            tie.mcons.sort()
        ties.append(tie)
    return ties


# li1 and met1 cross-sections

def crossings(points, position, axis):
    # axis 1 cuts along a horizontal line at y = position and returns x values
    other = 1 - axis
    values = []
    count = len(points)
    for index in range(count):
        start, end = points[index], points[(index + 1) % count]
        if (start[axis] < position) != (end[axis] < position):
            if abs(end[other] - start[other]) > 1e-9:
                raise BenchError("a slanted edge; only Manhattan shapes are read")
            values.append(float(start[other]))
    return sorted(values)


def span(polygons, position, axis, at):
    intervals = []
    for points in polygons:
        values = crossings(points, position, axis)
        intervals += list(zip(values[0::2], values[1::2]))
    intervals.sort()
    merged = []
    for low, high in intervals:
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= at <= high:
            return high - low
    return 0.0


def pieces(polygons, column, low, high):
    # li1 between two heights on the column as (length, width), or None where it is cut
    cuts = {low, high}
    for points in polygons:
        cuts |= {float(y) for y in points[:, 1] if low < y < high}
    cuts = sorted(cuts)
    result = []
    for bottom, top in zip(cuts, cuts[1:]):
        if top - bottom < 1e-9:
            continue
        width = span(polygons, (bottom + top) / 2, 1, column)
        if width <= 0:
            return None
        if result and abs(result[-1][1] - width) < 1e-9:
            result[-1] = (result[-1][0] + top - bottom, width)
        else:
            result.append((top - bottom, width))
    return result


# network

def network(tie, li1, grid):
    name = tie.kind.name
    lines = [f"* {name} tie: {len(tie.contacts)} licon, {len(tie.mcons)} mcon"]
    heights = sorted({round(y, 6) for _, y in tie.contacts + tie.mcons})
    node = {y: f"{name}_{index}" for index, y in enumerate(heights)}

    for index, (_, y) in enumerate(tie.contacts):
        lines.append(f"r{name}_c{index} {name}_tap {node[round(y, 6)]} {tie.kind.contact_model}")

    for index, (low, high) in enumerate(zip(heights, heights[1:])):
        run = pieces(li1, tie.column, low, high)
        if run is None:
            lines.append(f"* li1 cut between y = {low:g} and {high:g}")
            continue
        ends = [node[low]] + [f"{name}_{index}_{part}" for part in range(1, len(run))] + [node[high]]
        for part, (length, width) in enumerate(run):
            lines.append(f"r{name}_l{index}_{part} {ends[part]} {ends[part + 1]} {LI1_MODEL} "
                         f"w={width:.6g} l={length:.6g}")

    port_x, _ = tie.port
    for index, (x, y) in enumerate(tie.mcons):
        length = abs(port_x - x)
        if length < grid / 2:
            lines.append(f"r{name}_m{index} {node[round(y, 6)]} {tie.kind.rail} {MCON_MODEL}")
            continue
        width = span(tie.rail, x, 0, y)
        lines.append(f"r{name}_m{index} {node[round(y, 6)]} {name}_rail{index} {MCON_MODEL}")
        lines.append(f"r{name}_r{index} {name}_rail{index} {tie.kind.rail} {MET1_MODEL} "
                     f"w={width:.6g} l={length:.6g}")

    lines.append(f"v{name} {name}_tap {tie.kind.rail} dc {TEST_VOLTS}")
    return lines


def subckt_ports(netlist, cell_name):
    path = Path(netlist)
    if not path.is_file():
        raise BenchError(f"netlist {path} not found")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell_name:
            ports = words[2:]
            for rail in ("VGND", "VPWR"):
                if rail not in ports:
                    raise BenchError(f"{cell_name} in {path} has no port {rail}")
            return ports
    raise BenchError(f"{path} holds no subcircuit {cell_name}")


def deck(ties, li1, ports, header, netlist, cell_name, grid):
    lines = [f"{cell_name} tie resistance",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f"x{cell_name} {' '.join(ports)} {cell_name}",
             "vgnd VGND 0 0",
             "vpwr VPWR 0 {vdd}"]
    for tie in ties:
        lines += network(tie, li1, grid)
    # an open tie reads as about the shunt value instead of stopping ngspice on a floating node
    lines.append(f".options rshunt={SHUNT_OHMS:g}")
    lines.append(".control")
    lines.append("op")
    for tie in ties:
        name = tie.kind.name
        lines.append(f"let {name}_ohm = -{TEST_VOLTS} / i(v{name})")
        lines.append(f"print {name}_ohm")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ngspice

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_figures(text, names):
    for line in text.splitlines():
        if re.match(r"\s*error", line, re.IGNORECASE):
            raise BenchError(f"ngspice: {line.strip()}")
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"ngspice printed {name} {len(found)} times")
        if not re.fullmatch(NUMBER, found[0]):
            raise BenchError(f"ngspice printed {name} = {found[0]}")
        value = float(found[0])
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{name} = {value} is no resistance")
        figures[name] = value
    return figures


def simulate(text, folder, names):
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise BenchError("ngspice not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "tap.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run([ngspice, "-b", "-o", "tap.log", "tap.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = folder / "tap.log"
    output = (log.read_text() if log.is_file() else "") + done.stdout + done.stderr
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {log}")
    return read_figures(output, names)


def measure(layout, cell_name, header, netlist, folder, rules):
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path} not found")
    shapes, labels = read_layout(layout, cell_name, rules)
    ties = find_ties(shapes, labels, rules)
    ports = subckt_ports(netlist, cell_name)
    text = deck(ties, shapes["li1"], ports, Path(header).resolve(), Path(netlist).resolve(),
                cell_name, rules.grid)
    names = [f"{tie.kind.name}_ohm" for tie in ties]
    return ties, simulate(text, folder, names)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tap")
    parser.add_argument("layout")
    parser.add_argument("--cell", default="rs_tap_1")
    args = parser.parse_args(argv)
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        ties, figures = measure(args.layout, args.cell, os.environ["SIGNOFF_HEADER"],
                                os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                                rule_table.load())
    except (BenchError, rule_table.RuleError, OSError) as error:
        print(f"tap: {error}", file=sys.stderr)
        return 1
    for tie in ties:
        print(f"tap: {tie.kind.name} tie has {len(tie.contacts)} licon and {len(tie.mcons)} mcon",
              file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
