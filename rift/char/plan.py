import itertools
import math
from pathlib import Path

from ..netlist import SUPPLIES
from ..tools import ToolError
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

# Bounds of every planned transient, in s and F, and the samples it takes at its largest time step. A unit
# slip in the plan lands far outside them and fails before any deck is written. The ngspice time-out is
# only a watchdog.
LIMITS = {"slew": (1e-12, 5e-9), "ramp": (1e-12, 10e-9), "load": (0.1e-15, 1e-12), "stop": (0.5e-9, 100e-9),
          "samples": (50, 5000)}
UNITS = {"slew": "s", "ramp": "s", "load": "F", "stop": "s", "samples": ""}


class PlanError(ToolError):
    pass


def ramp(slew):
    """Length of a straight input ramp whose 20 to 80 % time is slew (both in s)."""
    return slew / (THRESHOLDS["slew_upper"] - THRESHOLDS["slew_lower"])


def point(name, slew, load):
    """One table point, in s and F, with its edge window and time step."""
    length = round(ramp(slew), 16)
    output = SETTLE_BASE + SETTLE_PER_FARAD * load
    window = round(length + 10 * output + SETTLE_FLOOR, 15)
    return Point(name, slew, load, EDGE_START, length, window, max(length, output) / STEPS_PER_EDGE)


def check(cell, points):
    """Each point's figures against LIMITS, before anything is simulated."""
    for point in points:
        where = f"{cell}, point {point.name}"
        for name in ("slew", "ramp", "load", "start", "window", "step"):
            value = getattr(point, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise PlanError(f"{where}: {name} {value!r} is not a finite number")
        if point.step <= 0:
            raise PlanError(f"{where}: time step {point.step:.4g} s is not positive")
        figures = {"slew": point.slew, "ramp": point.ramp, "load": point.load, "stop": point.stop,
                   "samples": point.stop / point.step}
        for name, (low, high) in LIMITS.items():
            if not low <= figures[name] <= high:
                unit = f" {UNITS[name]}" if UNITS[name] else ""
                raise PlanError(f"{where}: {name} {figures[name]:.4g}{unit} lies outside {low:g}{unit} to {high:g}{unit}")
    return points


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
            points = check(cell, grid())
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
