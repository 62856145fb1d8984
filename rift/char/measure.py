import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..tools import ToolError

FLOAT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(\w+)\s*=\s*({FLOAT})\s*$")
NGSPICE_ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                           r"could not find a valid modelname|unable to open|no such command|"
                           r"is not a valid .* line", re.I)


class MeasureError(ToolError):
    pass


@dataclass
class Waves:
    source: str
    time: np.ndarray
    columns: dict

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise MeasureError(f"{self.source}: no column {name}") from None


def read_waves(path, expected):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read waveform {path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    names = lines[0].split()
    if names != ["time", *expected]:
        raise MeasureError(f"{path}: columns are {' '.join(names)}, expected time {' '.join(expected)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: cannot read {line.strip()!r}") from None
        if len(values) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(values)} values, expected {len(names)}")
        rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise MeasureError(f"{path}: holds a value that is not a finite number")
    time = data[:, 0]
    if (np.diff(time) <= 0).any():
        raise MeasureError(f"{path}: time does not rise")
    return Waves(str(path), time, {name: data[:, k + 1] for k, name in enumerate(expected)})


def crossings(time, values, level, rising):
    sign = 1.0 if rising else -1.0
    over = sign * (values - level)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1])


def crossing(waves, name, level, rising, start, stop, last=False):
    inside = (waves.time >= start) & (waves.time <= stop)
    found = crossings(waves.time[inside], waves[name][inside], level, rising)
    if not len(found):
        way = "rise" if rising else "fall"
        raise MeasureError(f"{waves.source}: {name} does not {way} through {level:.4g} V "
                           f"between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    return float(found[-1] if last else found[0])


def charge(waves, name, start, stop):
    inside = np.flatnonzero((waves.time >= start) & (waves.time <= stop))
    if len(inside) < 3:
        raise MeasureError(f"{waves.source}: fewer than 3 samples between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    time = waves.time[inside]

    # ngspice gives a source's current from its plus node through it, so what it delivers is the negative.
    # The standing current at the window's end is leakage, which is taken out.
    delivered = -waves[name][inside]
    delivered = delivered - delivered[-1]
    return float(np.sum((delivered[1:] + delivered[:-1]) / 2 * np.diff(time)))


def settled(waves, name, level, swing, at, tolerance=0.01):
    value = float(np.interp(at, waves.time, waves[name]))
    if abs(value - level) > tolerance * swing:
        raise MeasureError(f"{waves.source}: {name} is {value:.4g} V at {at * 1e9:.4g} ns, "
                           f"not within {tolerance:.0%} of {level:.4g} V, so the window is too short")
    return value


@dataclass
class Edge:
    delay: float
    slew: float
    energy: float
    input_charge: float
    input_rising: bool


@dataclass
class Probes:
    input: str
    output: str
    input_current: str
    supplies: dict


def output_edge(waves, probes, input_rising, output_rising, vdd, thresholds, window):
    start, stop = window
    middle = thresholds["input"] * vdd
    lower, upper, half = thresholds["slew_lower"] * vdd, thresholds["slew_upper"] * vdd, thresholds["output"] * vdd

    settled(waves, probes.output, vdd if output_rising else 0.0, vdd, stop)
    settled(waves, probes.input, vdd if input_rising else 0.0, vdd, stop)
    cause = crossing(waves, probes.input, middle, input_rising, start, stop)
    effect = crossing(waves, probes.output, half, output_rising, start, stop, last=True)
    first, second = (lower, upper) if output_rising else (upper, lower)
    begin = crossing(waves, probes.output, first, output_rising, start, stop, last=True)
    end = crossing(waves, probes.output, second, output_rising, start, stop, last=True)
    if end < begin:
        raise MeasureError(f"{waves.source}: {probes.output} reaches {second:.4g} V before it leaves {first:.4g} V")

    energy = sum(volts * charge(waves, column, start, stop) for column, volts in probes.supplies.items())
    return Edge(effect - cause, end - begin, energy, charge(waves, probes.input_current, start, stop), input_rising)


def read_log(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read ngspice log {path}: {error.strerror}") from None
    bad = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if bad:
        raise MeasureError(f"{path}: ngspice reported: {bad[0][:200]}")
    return text


def printed(text, source):
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise MeasureError(f"{source}: {match.group(1)} is not a finite number")
            found.setdefault(match.group(1).lower(), []).append(value)
    return found


def leakage(text, source, states):
    values = printed(text, source)
    result = {}
    for state in states:
        name = f"leak_{state}"
        if name not in values:
            raise MeasureError(f"{source}: no value for {name}")
        if len(values[name]) != 1:
            raise MeasureError(f"{source}: {name} printed {len(values[name])} times")
        watts = values[name][0]
        if watts <= 0:
            raise MeasureError(f"{source}: {name} is {watts:.4g} W, so the supplies take power in")
        result[state] = watts
    return result
