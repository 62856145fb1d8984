import itertools
from pathlib import Path

from ..netlist import SUPPLIES
from . import logic
from .deck import Job, Point

# index values in ns and pF, as a library user expects them for a 1x cell
SLEWS = (0.01, 0.035, 0.12, 0.43, 1.5)
LOADS = (0.0005, 0.0017, 0.0055, 0.018, 0.06)
THRESHOLDS = {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}
MAX_TRANSITION = 1.5
POINTS_PER_JOB = 25

# The window after each edge must cover the slowest output at ss, so it is sized from the load with a
# generous slope. The measurement checks that the output has settled at the window's end.
EDGE_START = 50e-12
SETTLE_BASE = 15e-12
SETTLE_PER_FARAD = 15e-12 / 1e-15
SETTLE_FLOOR = 0.5e-9
STEPS_PER_EDGE = 25

def ramp(slew):
    """Length of a straight input ramp whose 20 to 80 % time is slew (both in s)."""
    return slew / (THRESHOLDS["slew_upper"] - THRESHOLDS["slew_lower"])


def output_edge(load):
    """The generous length (s) of an output edge into load (F) that sizes a point's window."""
    return SETTLE_BASE + SETTLE_PER_FARAD * load


def point(name, slew, load):
    """One table point, in s and F, with its edge window and time step."""
    length = round(ramp(slew), 16)
    output = output_edge(load)
    window = round(length + 10 * output + SETTLE_FLOOR, 15)
    return Point(name, slew, load, EDGE_START, length, window, max(length, output) / STEPS_PER_EDGE)


def grid():
    """Every table point, by slew row and load column."""
    return [point(f"s{row}l{column}", slew * 1e-9, load * 1e-12)
            for (row, slew), (column, load) in itertools.product(enumerate(SLEWS), enumerate(LOADS))]


def jobs(cell, corner, ports, function, folder):
    """The timing jobs of each arc and side state, and one leakage job, all under folder."""
    folder = Path(folder)
    inputs = [port for port in ports if port not in function and port not in SUPPLIES]
    planned = []
    for arc in logic.arcs(function, inputs):
        for number, side in enumerate(arc.sides):
            points = grid()
            for part, start in enumerate(range(0, len(points), POINTS_PER_JOB)):
                name = f"{arc.related}_{arc.output}_{number}_{part}".lower()
                planned.append(Job(name, cell, corner, "timing", folder / name, list(ports), arc.related, arc.output,
                                   dict(side), function[arc.output], points[start:start + POINTS_PER_JOB]))
    states = []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, levels))
        states.append({"name": "".join(map(str, levels)) or "none", "inputs": state, "when": logic.when(state)})
    planned.append(Job("leakage", cell, corner, "leakage", folder / "leakage", list(ports), states=states))
    return planned
