import json
from pathlib import Path

import numpy as np

from . import logic, measure, plan
from .deck import WAVES, node, probes, supplies

GENERATOR = "rift.char"


def edges(job):
    """{point name: (edge where the output rises, edge where it falls)} of a timing job."""
    function = logic.parse(job.function)
    first_output = logic.value(function, job.side | {job.related: 1})
    columns = measure.Probes(f"v({node(job.related)})", f"v({node(job.output)})", f"i(v{node(job.related)})",
                             {f"i(v{node(port)})": volts for port, volts in supplies(job.corner.vdd).items() if volts})
    vdd, found = job.corner.vdd, {}
    measure.read_log(job.log)
    for point in job.points:
        waves = measure.read_waves(job.folder / WAVES / f"{point.name}.txt", probes(job))
        if waves.time[-1] < point.stop * (1 - 1e-9):
            raise measure.MeasureError(f"{waves.source}: ends at {waves.time[-1] * 1e9:.4g} ns, before {point.stop * 1e9:.4g} ns")
        middle = point.start + point.window
        first = measure.output_edge(waves, columns, True, bool(first_output), vdd, plan.THRESHOLDS, (point.start, middle))
        second = measure.output_edge(waves, columns, False, not first_output, vdd, plan.THRESHOLDS, (middle, point.stop))
        found[point.name] = (first, second) if first_output else (second, first)
    return found


def worst(states):
    """Of the side states' (rise, fall) pairs at one point, the pair with the slowest edge for each output edge."""
    rise = max((pair[0] for pair in states), key=lambda edge: edge.delay)
    fall = max((pair[1] for pair in states), key=lambda edge: edge.delay)
    return rise, fall


def state_name(side):
    return logic.when(side) or "with no other input"


def arc_tables(arc, measured, vdd):
    """Liberty's tables of one arc, in s and J, indexed [slew][load].

    measured holds (side state, {point name: (edge where the output rises, edge where it falls)}) pairs in any
    order, and must hold each side state of the arc. An arc of several side states takes the slowest of them
    at each point. An output rise draws the load's C V2 from the supply, which is taken out to leave the
    internal energy.
    """
    title = f"arc {arc.related} to {arc.output}" + (f" when {arc.when}" if arc.when else "")
    states = []
    for side in arc.sides:
        matches = [points for other, points in measured if other == side]
        if not matches:
            raise measure.MeasureError(f"{title}: side state {state_name(side)} is missing from the results")
        states.append((side, matches[0]))

    shape = (len(plan.SLEWS), len(plan.LOADS))
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
    found = {name: np.zeros(shape) for name in names}
    for row, column in np.ndindex(shape):
        name = f"s{row}l{column}"
        missing = [side for side, points in states if name not in points]
        if missing:
            raise measure.MeasureError(f"{title}: point {name} missing for side state {state_name(missing[0])}")
        rise, fall = worst([points[name] for _, points in states])
        load = plan.LOADS[column] * 1e-12
        found["cell_rise"][row, column] = rise.delay
        found["cell_fall"][row, column] = fall.delay
        found["rise_transition"][row, column] = rise.slew
        found["fall_transition"][row, column] = fall.slew
        found["rise_power"][row, column] = rise.energy - load * vdd ** 2
        found["fall_power"][row, column] = fall.energy
    for name in names[:4]:
        if (found[name] <= 0).any():
            raise measure.MeasureError(f"{title}: {name} holds a value of zero or less")
    return {name: values.tolist() for name, values in found.items()}


def capacitance(measured, vdd):
    """(rise, fall) capacitance of an input, the largest charge over swing of its side states and arcs, at the
    fastest slew and lightest load."""
    rises, falls = [], []
    for points in measured:
        for edge in points["s0l0"]:
            if edge.input_rising:
                rises.append(edge.input_charge / vdd)
            else:
                falls.append(-edge.input_charge / vdd)
    if not rises or not falls:
        raise measure.MeasureError("no input edge at the first table point")
    if min(rises + falls) <= 0:
        raise measure.MeasureError(f"input charge gives a capacitance of {min(rises + falls):.4g} F")
    return max(rises), max(falls)


def save(result, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps({"generator": GENERATOR} | result, indent=1) + "\n")
    temporary.replace(path)


def load(path):
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise measure.MeasureError(f"{path}: not a characterisation result ({error.msg})") from None
    if not isinstance(result, dict) or result.get("generator") != GENERATOR:
        raise measure.MeasureError(f"{path}: not written by {GENERATOR}")
    for key in ("cell", "corner", "conditions", "ports", "inputs", "outputs", "function", "slews", "loads", "thresholds", "arcs", "pins", "leakage"):
        if key not in result:
            raise measure.MeasureError(f"{path}: no {key}")
    return result
