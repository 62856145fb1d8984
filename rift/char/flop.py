import itertools
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import tools
from ..netlist import SUPPLIES
from ..tools import ToolError
from . import CharError, deck, logic, measure, plan, result_path, tables

# The constraint grid takes three of plan.SLEWS (ns) for D and for CLK, at one of plan.LOADS (pF).
CONSTRAINT_SLEWS = (0.01, 0.12, 0.43)
CONSTRAINT_LOAD = plan.LOADS[1]

# A constraint or a pulse width is where CLK to Q is pushed out by PUSH_OUT of its delay with D far from
# the edge. The search stops once its bracket is RESOLUTION wide, and fails after SEARCH_LIMIT simulations.
PUSH_OUT = 0.1
RESOLUTION = 1e-12
SEARCH_LIMIT = 40
FIRST_STEP = 20e-12
NEIGHBOUR_STEP = 10e-12

# Q has taken a value when it ends within CAPTURED of its rail, and each search transient runs SETTLE
# reference delays past the capturing clock edge, at a time step of at most SEARCH_STEP.
CAPTURED = 0.1
SETTLE = 4
SEARCH_STEP = 10e-12

# pulse widths at each clock slew of the constraint grid; a pulse shorter than the clock's ramp fails
PULSE_LOAD = plan.LOADS[1]
PULSE_GAP = 0.3e-9
LONG_PULSE = 1e-9

PIN_SLEW = plan.SLEWS[0]
PIN_LOAD = plan.LOADS[0]
PIN_SLOT = 1e-9
PIN_STEP = 5e-12

# The leakage of a state is read at the end of a hold long enough for the floating stack nodes to settle,
# where it agrees with an operating point; halfway through the hold it must agree within LEAKAGE_DRIFT.
LEAKAGE_SLOT = 0.3e-9
LEAKAGE_HOLD = 1e-3
LEAKAGE_DRIFT = 0.01
LEAKAGE_GMIN = 1e-15

# bounds of a transient's stop time, from the shortest search to the leakage hold
STOPS = (0.5e-9, LEAKAGE_HOLD)

# Every transient opens with a full clock cycle that clocks the stored value in from D, so that each
# measurement starts from a state the flop holds in use and not from its operating point. The cycle has CLK edges
# of PRIME_SLEW (ns), high for the first and low for the second of a session's prime (s) past their ramps, and D
# moves to its own starting level one ramp after CLK falls.
PRIME_SLEW = plan.SLEWS[2]
PRIME = (0.8e-9, 0.8e-9)

TIMEOUT = 1200
KINDS = ("clock_to_q", "setup_rise", "setup_fall", "hold_rise", "hold_fall", "pulse", "pin_leakage")


class SearchError(measure.MeasureError):
    pass


# search

def passes(delay, reference):
    """Whether a CLK to Q delay lies within PUSH_OUT of the reference delay, that with D far from the edge."""
    return delay <= (1 + PUSH_OUT) * reference


def worst(values):
    """The larger of several constraints or pulse widths, the one a design must meet."""
    values = list(values)
    if not values:
        raise SearchError("no constraint to take the worst of")
    return max(values)


def search(delay, reference, seed, step, resolution=RESOLUTION, limit=SEARCH_LIMIT):
    """The least separation (s) at which delay(separation) passes, to within resolution.

    delay gives CLK to Q at a separation, or inf where Q does not take the value; the push-out it makes over
    reference falls as the separation grows. The search starts at seed, a neighbouring grid point's answer,
    and steps away by step, doubling, until it holds a failing and a passing separation. Inside that bracket
    it takes the secant through the last two finite push-outs, and bisects where the secant leaves the bracket
    or the bracket has not halved over three simulations, so it always converges. It returns the passing end
    once the bracket is resolution wide, and fails after limit simulations or on a delay that is no number.
    """
    if not (isinstance(reference, (int, float)) and math.isfinite(reference) and reference > 0):
        raise SearchError(f"reference delay {reference!r} is not a positive number")
    tried = []

    def judge(at):
        if len(tried) >= limit:
            raise SearchError(f"no separation found to {resolution * 1e12:g} ps within {limit} simulations")
        found = delay(at)
        if isinstance(found, bool) or not isinstance(found, (int, float)) or math.isnan(found) or found <= 0:
            raise SearchError(f"delay {found!r} at a separation of {at * 1e12:.4g} ps is not a positive number")
        tried.append((at, found / reference - 1 - PUSH_OUT))
        return passes(found, reference)

    def secant():
        finite = [(at, excess) for at, excess in tried if math.isfinite(excess)]
        if len(finite) < 2:
            return None
        (first, before), (second, after) = finite[-2:]
        if before == after:
            return None
        return second - after * (second - first) / (after - before)

    # bracket
    passing = failing = None
    at = seed
    while True:
        if judge(at):
            passing = at if passing is None else min(passing, at)
        else:
            failing = at if failing is None else max(failing, at)
        if passing is not None and failing is not None:
            break
        guess = secant()
        if passing is None:
            lowest, highest = failing + step / 4, failing + step
            at = highest if guess is None or guess <= failing else min(max(guess + resolution, lowest), highest)
        else:
            lowest, highest = passing - step, passing - step / 4
            at = lowest if guess is None or guess >= passing else min(max(guess - resolution, lowest), highest)
        step *= 2

    # secant inside the bracket
    widths = [passing - failing]
    while passing - failing > resolution:
        width, last, guess = passing - failing, tried[-1][0], secant()
        stalled = len(widths) > 3 and width > widths[-4] / 2
        if width <= 2 * resolution or guess is None or not failing < guess < passing or stalled:
            at = (failing + passing) / 2
        else:
            at = guess
            # a secant that has settled next to one end steps half the resolution past it, closing the bracket
            if abs(at - last) < resolution / 2:
                at = last - resolution / 2 if last == passing else last + resolution / 2
            at = min(max(at, failing + resolution / 4), passing - resolution / 4)
        if judge(at):
            passing = at
        else:
            failing = at
        widths.append(passing - failing)
    return passing


# stimulus

@dataclass
class Source:
    """A piecewise linear input: its level (0 or 1) at the start, then edges that each toggle it, as the
    time of the edge's 50 % point and its ramp, in s. With runts, an edge that starts before the one before it
    ends makes a runt pulse: the earlier edge turns back short of the rail, at the peak that keeps the 50 %
    points of the two where they are."""
    initial: int
    edges: list = field(default_factory=list)
    runts: bool = False

    def points(self, vdd):
        level, found, previous = self.initial, [(0.0, self.initial * vdd)], None
        for middle, ramp in self.edges:
            start = middle - ramp / 2
            if start > found[-1][0]:
                found += [(start, level * vdd), (start + ramp, (1 - level) * vdd)]
                level, previous = 1 - level, (middle, ramp)
                continue
            if not self.runts or previous is None:
                raise deck.PlanError(f"an edge at {middle * 1e9:.4g} ns starts before the one before it ends")
            width = middle - previous[0]
            if width <= 0:
                raise deck.PlanError(f"a pulse of {width * 1e12:.4g} ps at {middle * 1e9:.4g} ns never reaches half "
                                     f"the supply")
            # the share of the swing that the runt reaches, and when
            share = 0.5 + width / (previous[1] + ramp)
            peak = previous[0] + width * previous[1] / (previous[1] + ramp)
            found[-1] = (peak, abs(1 - level - share) * vdd)
            found.append((peak + share * ramp, (1 - level) * vdd))
            level, previous = 1 - level, None
        return found

    def window(self, number):
        """(start, end) of one edge's ramp."""
        middle, ramp = self.edges[number]
        return middle - ramp / 2, middle + ramp / 2


def opening(stored, initial, prime=PRIME):
    """The edges of CLK and of D in the opening clock cycle, as Source edges, and its length (s). D holds the
    stored value while CLK rises and, where it must start the measured part at initial, moves there one ramp
    after CLK falls, while the master is open. prime gives the high and low phases past their ramps."""
    ramp = plan.ramp(PRIME_SLEW * 1e-9)
    high, low = prime
    rises = plan.EDGE_START + ramp / 2
    falls = rises + ramp + high
    moved = [(falls + ramp, ramp)] if initial != stored else []
    return [(rises, ramp), (falls, ramp)], moved, falls + ramp / 2 + low


@dataclass
class FlopJob:
    name: str
    cell: str
    corner: deck.Corner
    kind: str
    folder: Path
    ports: list
    clock: str
    data: str
    output: str
    # the node that holds the stored value between clock edges, and whether it holds Q or its inverse
    stored: str = ""
    holds_q: bool = True
    # an error output, and nodes inside the cell that each waveform also holds
    error: str = ""
    inner: tuple = ()

    @property
    def deck(self):
        return self.folder / "deck.sp"

    @property
    def log(self):
        return self.folder / "deck.log"

    def columns(self):
        names = [f"v({deck.node(pin)})" for pin in (self.clock, self.data, self.output)]
        names += [f"i(v{deck.node(port)})" for port in SUPPLIES]
        names += [f"i(v{deck.node(pin)})" for pin in (self.clock, self.data)]
        if self.error:
            names.append(f"v({deck.node(self.error)})")
        return names + [f"v(xdut.{node})" for node in self.inner]


def stored_volts(job, level):
    """The voltage of the stored node while Q is at level."""
    return job.corner.vdd * (level if job.holds_q else 1 - level)


def flop_deck(job, extra=()):
    """The cell with its supplies, CLK and D from sources that each transient alters, a load on Q and the
    stored value set on the stored node while the transient finds its starting point, then the lines extra."""
    if not job.stored:
        raise deck.PlanError(f"{job.cell}, job {job.name}: no stored node")
    inputs = [f"v{deck.node(pin)} {deck.node(pin)} 0 pwl(0 0 1 0)" for pin in (job.clock, job.data)]
    inputs += [f"cload {deck.node(job.output)} 0 {CONSTRAINT_LOAD * 1e-12:.12g}",
               f".param stored={stored_volts(job, 0):g}",
               f".ic v(xdut.{deck.node(job.stored)})={{stored}}", *extra]
    return "\n".join(deck.circuit(job, inputs) + [".end", ""])


def netlist_nodes(text, cell):
    """The nets of one subcircuit of a SPICE netlist, in lower case."""
    nodes, inside = set(), False
    for line in text.splitlines():
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell.lower():
            inside = True
            nodes.update(words[2:])
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0][0] in "xm":
            # device terminals come before the model name and any parameter
            terminals = [word for word in words[1:] if "=" not in word]
            nodes.update(terminals[:4])
    return nodes


def prepare(job, netlist, extra=()):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise ToolError(f"cannot read netlist {netlist}: {error.strerror}") from None
    if deck.node(job.stored) not in netlist_nodes(text, job.cell):
        raise CharError(f"{netlist}: {job.cell} has no node {job.stored}, which cells/{job.cell}.py names as its "
                        f"stored node")
    job.folder.mkdir(parents=True, exist_ok=True)
    (job.folder / ".spiceinit").write_text(deck.SPICEINIT)
    (job.folder / "cell.spice").write_text(text)
    (job.folder / deck.WAVES).mkdir(exist_ok=True)
    for old in (job.folder / deck.WAVES).glob("*.txt"):
        old.unlink()
    job.log.unlink(missing_ok=True)
    job.deck.write_text(flop_deck(job, extra))
    return job.deck


# ngspice

class Session:
    """One ngspice in pipe mode on a job's deck. The models load once; each transient then alters the
    sources and the load, and a change of stored value resets the circuit with a new initial condition.
    options are ngspice commands sent at the start and again after each reset, which restores the deck's own
    options."""

    def __init__(self, job, timeout=TIMEOUT, options=(), prime=PRIME):
        self.job = job
        self.options = list(options)
        self.prime = prime
        self.vdd = job.corner.vdd
        self.sent = 0
        self.simulations = 0
        self.stored = None
        self.cpu = 0.0
        self.log = open(job.log, "w")
        env = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = tools.start_piped(["ngspice", "-p", job.deck.name], job.folder, env=env, timeout=timeout)
        except BaseException:
            self.log.close()
            raise
        try:
            self.send([])
            self.send(["set wr_singlescale", "set wr_vecnames", *self.options])
        except BaseException:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()

    def close(self):
        try:
            self.cpu = tools.finish_piped(self.process)
        finally:
            self.log.close()
        return self.cpu

    def send(self, commands):
        """ngspice's answer to commands, read up to a marker echoed after them; an error in it fails."""
        self.sent += 1
        marker = f"rift-done-{self.sent}"
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in [*commands, f"echo {marker}"]))
            self.process.stdin.flush()
        except OSError:
            # an ngspice that has ended shows as the end of its output below
            pass
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.writelines(lines)
                last = commands[-1] if commands else "its start"
                raise measure.MeasureError(f"{self.job.log}: ngspice ended before it answered {last}")
            if line.strip() == marker:
                break
            lines.append(line)
        self.log.writelines(lines)
        bad = [line.strip() for line in lines if measure.NGSPICE_ERROR.search(line)]
        if bad:
            raise measure.MeasureError(f"{self.job.log}: ngspice reported: {bad[0][:200]}")
        return "".join(lines)

    def store(self, level):
        """Starts each later transient with Q at level."""
        if level != self.stored:
            self.send([f"alterparam stored={stored_volts(self.job, level):g}", "reset", *self.options])
            self.stored = level

    def primed(self, clock, data):
        """CLK and D with the opening clock cycle ahead of them, and the time (s) by which the cycle delays them.

        D holds the stored value while CLK rises and, where the transient starts D at the other level, moves
        there one ramp after CLK falls, while the master is open.
        """
        if self.stored is None:
            raise deck.PlanError(f"{self.job.cell}, job {self.job.name}: a transient before any stored value")
        if clock.initial != 0:
            raise deck.PlanError(f"{self.job.cell}, job {self.job.name}: a transient that starts with "
                                 f"{self.job.clock} high")
        clocked, moved, shift = opening(self.stored, data.initial, self.prime)
        clock = Source(0, clocked + [(at + shift, edge) for at, edge in clock.edges], clock.runts)
        data = Source(self.stored, moved + [(at + shift, edge) for at, edge in data.edges], data.runts)
        return clock, data, shift

    def transient(self, name, clock, data, load, stop, step, error_load=None):
        """The waveforms of one transient. error_load is the load on the error output of a flop that has one,
        CONSTRAINT_LOAD where it is not given."""
        vdd, job = self.vdd, self.job
        if error_load is None:
            error_load = CONSTRAINT_LOAD * 1e-12
        checked = [("load", load, deck.LIMITS["load"], "F"), ("stop", stop, STOPS, "s")]
        if job.error:
            checked.append(("error load", error_load, deck.LIMITS["load"], "F"))
        for limit, value, (low, high), unit in checked:
            if not low <= value <= high:
                raise deck.PlanError(f"{job.cell}, job {job.name}, {name}: {limit} {value:.4g} {unit} lies outside "
                                     f"{low:g} {unit} to {high:g} {unit}")
        path = job.folder / deck.WAVES / f"{name}.txt"
        path.unlink(missing_ok=True)
        clock, data, shift = self.primed(clock, data)
        commands = []
        for pin, source in ((job.clock, clock), (job.data, data)):
            points = " ".join(f"{at:.15g} {volts:.6g}" for at, volts in source.points(vdd))
            commands.append(f"alter @v{deck.node(pin)}[pwl] = [ {points} ]")
        commands.append(f"alter cload {load:.12g}")
        if job.error:
            # every transient sets the error load, since an alter holds for the rest of the session
            commands.append(f"alter cerr {error_load:.12g}")
        # samples before the measured part are not kept, and the times kept start from it
        kept = max(shift - 2 * step, 0.0)
        commands += [f"tran {step / 10:.4g} {stop + shift:.15g} {kept:.15g} {step:.4g}",
                     f"wrdata {deck.WAVES}/{name}.txt {' '.join(job.columns())}",
                     "destroy all"]
        self.send(commands)
        self.simulations += 1
        waves = measure.read_waves(path, job.columns())
        waves = measure.Waves(waves.source, waves.time - shift, waves.columns)
        if waves.time[-1] < stop * (1 - 1e-7):
            raise measure.MeasureError(f"{waves.source}: ends at {waves.time[-1] * 1e9:.4g} ns, before {stop * 1e9:.4g} ns")
        return waves


# measurement

def capture(waves, job, vdd, edge, level, stop):
    """CLK to Q of the clock edge (start, end) that brings Q to level, or inf where Q ends short of it.

    The delay runs from the clock's 50 % point to Q's last 50 % crossing toward level before stop.
    """
    output = f"v({deck.node(job.output)})"
    final = float(np.interp(stop, waves.time, waves[output]))
    if abs(final - level * vdd) > CAPTURED * vdd:
        return math.inf
    cause = measure.crossing(waves, f"v({deck.node(job.clock)})", vdd / 2, True, *edge)
    effect = measure.crossing(waves, output, vdd / 2, bool(level), edge[0], stop, last=True)
    if effect <= cause:
        raise measure.MeasureError(f"{waves.source}: {output} crosses before the clock does")
    return effect - cause


def reference(waves, job, vdd, edge, level, stop):
    """CLK to Q with D far from the edge, which must settle."""
    measure.settled(waves, f"v({deck.node(job.output)})", level * vdd, vdd, stop)
    found = capture(waves, job, vdd, edge, level, stop)
    if not math.isfinite(found):
        raise measure.MeasureError(f"{waves.source}: Q does not take D set far from the edge")
    return found


def quiet(waves, job, vdd, at):
    """Fails where the error output of a flop that has one is above CAPTURED at a time when every input came on
    time."""
    if not job.error:
        return
    column = f"v({deck.node(job.error)})"
    value = float(np.interp(at, waves.time, waves[column]))
    if value > CAPTURED * vdd:
        raise measure.MeasureError(f"{waves.source}: {column} is {value:.4g} V at {at * 1e9:.4g} ns, an error with "
                                   f"every input on time")


def probes(job, vdd):
    supplies = {f"i(v{deck.node(port)})": volts for port, volts in deck.supplies(vdd).items() if volts}
    return measure.Probes(f"v({deck.node(job.clock)})", f"v({deck.node(job.output)})",
                          f"i(v{deck.node(job.clock)})", supplies)


def energy(waves, job, vdd, start, stop):
    """Energy (J) from the supplies over a window, less their leakage."""
    supplies = probes(job, vdd).supplies
    return sum(volts * measure.charge(waves, column, start, stop) for column, volts in supplies.items())


# jobs

def clock_to_q(session, least=0.0, step=None):
    """CLK to Q at each table point, D set before the first edge; returns {point: (edge where Q rises, edge
    where it falls)}.

    One transient for each point: CLK rises and Q rises, CLK falls and then D falls, CLK rises and Q falls,
    each clock edge a window of plan.point, and at least least (s), apart, so D has settled long before each
    rising edge. Delays run from CLK 50 % to Q 50 %, transitions over 20 to 80 %, and each edge's energy is that
    drawn from the supplies over its window less their leakage, which is read at the window's end, so every node
    must have settled by then. An error output must be low at the end of the first window and of the transient.
    step(point) gives the largest time step of each transient, point.step where it is not given.
    """
    job, vdd = session.job, session.vdd
    found = {}
    session.store(0)
    fast = plan.ramp(plan.SLEWS[0] * 1e-9)
    for point in plan.grid():
        start, ramp, window = point.start, point.ramp, max(point.window, least)
        clock = Source(0, [(start + ramp / 2 + number * window, ramp) for number in range(3)])
        data = Source(1, [(start + window + ramp + fast / 2, fast)])
        stop = start + 2 * window + window
        waves = session.transient(point.name, clock, data, point.load, stop, step(point) if step else point.step)
        columns = probes(job, vdd)
        rise = measure.output_edge(waves, columns, True, True, vdd, plan.THRESHOLDS, (start, start + window))
        fall = measure.output_edge(waves, columns, True, False, vdd, plan.THRESHOLDS,
                                   (start + 2 * window, start + 3 * window))
        quiet(waves, job, vdd, start + window)
        quiet(waves, job, vdd, stop)
        found[point.name] = (rise, fall)
    return found


def constraint(session, kind, rising, guess=None, points=None):
    """Setup or hold times of one D edge at each point of the constraint grid, {(D row, CLK column): s}.

    Setup is CLK 50 % less D 50 % with D changing before the edge and Q taking it; hold is D 50 % less CLK 50 %
    with D changing after the edge and Q keeping the value captured before it. Both are where CLK to Q reaches
    1 + PUSH_OUT of its delay with D far from the edge. The grid is walked row by row, each row the other way
    round, so every point's search starts from its neighbour's answer, or where guess is given from
    guess(found, row, column, references), a (seed, step), with the reference delay of each clock column found
    so far. points, by default the whole grid, may name fewer (row, column) points.
    """
    job, vdd = session.job, session.vdd
    before = 0 if rising else 1
    captured = 1 - before if kind == "setup" else before
    session.store(1 - captured)
    load = CONSTRAINT_LOAD * 1e-12
    references, found, seed, step = {}, {}, 0.0, FIRST_STEP
    for row, slew in enumerate(CONSTRAINT_SLEWS):
        columns = list(enumerate(CONSTRAINT_SLEWS))
        for column, clock_slew in columns if row % 2 == 0 else columns[::-1]:
            if points is not None and (row, column) not in points:
                continue
            clock_ramp, data_ramp = plan.ramp(clock_slew * 1e-9), plan.ramp(slew * 1e-9)
            if column not in references:
                point = plan.point("reference", clock_slew * 1e-9, load)
                middle = point.start + clock_ramp / 2
                clock = Source(0, [(middle, clock_ramp)])
                waves = session.transient(f"reference_{column}", clock, Source(captured), load, middle + point.window,
                                          SEARCH_STEP)
                references[column] = reference(waves, job, vdd, clock.window(0), captured, middle + point.window)
            settle = SETTLE * references[column]

            def delay(separation):
                offset = -separation if kind == "setup" else separation
                middle = plan.EDGE_START + max(clock_ramp / 2, data_ramp / 2 - offset)
                clock = Source(0, [(middle, clock_ramp)])
                data = Source(before, [(middle + offset, data_ramp)])
                waves = session.transient("search", clock, data, load, middle + settle, SEARCH_STEP)
                return capture(waves, job, vdd, clock.window(0), captured, middle + settle)

            if guess and found:
                seed, step = guess(found, row, column, references)
            seed = search(delay, references[column], seed, step)
            found[row, column] = seed
            step = NEIGHBOUR_STEP
    return found


def pulse_delay(session, high, level, slew, runts=False):
    """(delay(width), reference): CLK to Q after a CLK high (or low) phase of width (s), 50 % to 50 %, with CLK
    edges of slew (ns), or inf where Q does not take level, and CLK to Q with the phase long.

    High: D is set long before, and the pulse's rising edge must bring Q to it. Low: CLK rises with D at the
    stored value, D changes while CLK is high, and the master must take it during the low phase and pass it at
    the next rising edge. A phase shorter than the clock's ramp never reaches the rails and fails, unless runts
    are allowed, when it is drawn as a runt pulse.
    """
    job, vdd = session.job, session.vdd
    ramp = plan.ramp(slew * 1e-9)
    load = PULSE_LOAD * 1e-12
    session.store(1 - level)
    first = plan.EDGE_START + ramp / 2

    def stimulus(width):
        if high:
            clock = Source(0, [(first, ramp)] + ([(first + width, ramp)] if width else []), runts)
            return clock, Source(level), 0, first + width
        # D moves halfway through a high phase long enough for both clock edges and its own
        gap = PULSE_GAP + 2 * ramp
        falls = first + gap
        edges = [(first, ramp), (falls, ramp), (falls + width, ramp)]
        return Source(0, edges, runts), Source(1 - level, [(first + gap / 2, ramp)]), 2, falls + width

    clock, data, number, edge = stimulus(0 if high else LONG_PULSE)
    stop = edge + plan.point("reference", slew * 1e-9, load).window
    waves = session.transient("pulse_reference", clock, data, load, stop, SEARCH_STEP)
    delay_far = reference(waves, job, vdd, clock.window(number), level, stop)

    def delay(width):
        if width <= 0 or (width < ramp and not runts):
            return math.inf
        session.store(1 - level)
        clock, data, number, edge = stimulus(width)
        stop = max(edge, clock.window(number)[1]) + SETTLE * delay_far
        waves = session.transient("pulse", clock, data, load, stop, SEARCH_STEP)
        return capture(waves, job, vdd, clock.window(number), level, stop)

    return delay, delay_far


def pulse_width(session, high, level, slew, runts=False, seed=None):
    """The shortest CLK high (or low) phase, 50 % to 50 %, with CLK edges of slew (ns), after which Q takes
    level within PUSH_OUT, with the stimulus of pulse_delay(). The search starts at seed, a neighbouring
    answer, and else at half the delay with the phase long."""
    delay, delay_far = pulse_delay(session, high, level, slew, runts)
    if seed is None:
        return search(delay, delay_far, delay_far / 2, FIRST_STEP)
    return search(delay, delay_far, seed, NEIGHBOUR_STEP)


# each step's pin and direction; the CLK rise that clocks D in moves Q, every other step moves no output
PIN_STEPS = (("data", 1), ("data", 0), ("clock", 1), ("data", 1), ("data", 0), ("clock", 0), ("data", 1),
             ("clock", 1), ("data", 0), ("data", 1), ("clock", 0), ("data", 0), ("data", 1), ("clock", 1))


def pin_edges(session, slot=PIN_SLOT):
    """Input charge and internal energy of each edge of PIN_STEPS, as {pin: {"rise"|"fall": [(charge, energy,
    moves Q)]}}, from one transient that starts with CLK, D and Q low and takes slot (s) for each step."""
    job, vdd = session.job, session.vdd
    ramp = plan.ramp(PIN_SLEW * 1e-9)
    session.store(0)
    sources = {"clock": Source(0), "data": Source(0)}
    for number, (role, _) in enumerate(PIN_STEPS):
        sources[role].edges.append((plan.EDGE_START + number * slot + ramp / 2, ramp))
    stop = plan.EDGE_START + len(PIN_STEPS) * slot
    waves = session.transient("pins", sources["clock"], sources["data"], PIN_LOAD * 1e-12, stop, PIN_STEP)

    pins = {"clock": job.clock, "data": job.data}
    levels = {"clock": 0, "data": 0}
    stored, found = 0, {pin: {"rise": [], "fall": []} for pin in pins.values()}
    for number, (role, level) in enumerate(PIN_STEPS):
        start = plan.EDGE_START + number * slot
        end = start + slot
        if levels[role] == level:
            raise deck.PlanError(f"step {number} of the pin sequence leaves {pins[role]} where it was")
        levels[role] = level
        before = stored
        if role == "clock" and level:
            stored = levels["data"]
        measure.settled(waves, f"v({deck.node(job.output)})", stored * vdd, vdd, end)
        measure.settled(waves, f"v({deck.node(pins[role])})", level * vdd, vdd, end)
        quiet(waves, job, vdd, end)
        charge = measure.charge(waves, f"i(v{deck.node(pins[role])})", start, end)
        joules = energy(waves, job, vdd, start, end)
        found[pins[role]]["rise" if level else "fall"].append((charge, joules, stored != before))
    return found


def leakage(session, states, slot=LEAKAGE_SLOT):
    """Power (W) from every source in each state {"clock", "data", "stored"}, read at the end of a hold after a
    clock edge has taken the stored value in.

    The flop starts at the other value, so that the stored value is reached by clocking it in. CLK falls one
    slot (s) after it rises, and D moves two slots after.
    """
    job, vdd = session.job, session.vdd
    ramp = plan.ramp(plan.SLEWS[0] * 1e-9)
    found = []
    for number, state in enumerate(states):
        session.store(1 - state["stored"])
        session.send([f"option gmin={LEAKAGE_GMIN:g}"])
        rises = plan.EDGE_START + ramp / 2
        clock = Source(0, [(rises, ramp)] + ([] if state["clock"] else [(rises + slot, ramp)]))
        data_edges = [(rises + 2 * slot, ramp)] if state["data"] != state["stored"] else []
        data = Source(state["stored"], data_edges)
        waves = session.transient(f"leakage_{number}", clock, data, PIN_LOAD * 1e-12, LEAKAGE_HOLD, LEAKAGE_HOLD / 20)
        measure.settled(waves, f"v({deck.node(job.output)})", state["stored"] * vdd, vdd, LEAKAGE_HOLD)
        quiet(waves, job, vdd, LEAKAGE_HOLD)

        def power(at):
            total = sum(volts * -float(np.interp(at, waves.time, waves[f"i(v{deck.node(port)})"]))
                        for port, volts in deck.supplies(vdd).items() if volts)
            # an input that reaches diffusion feeds the cell from its driver, so a held input is a source too
            for pin, role in ((job.clock, "clock"), (job.data, "data")):
                if state[role]:
                    total += vdd * -float(np.interp(at, waves.time, waves[f"i(v{deck.node(pin)})"]))
            return total

        end, middle = power(LEAKAGE_HOLD), power(LEAKAGE_HOLD / 2)
        if end <= 0:
            raise measure.MeasureError(f"{waves.source}: leakage is {end:.4g} W, so the supplies take power in")
        if abs(middle - end) > LEAKAGE_DRIFT * end:
            raise measure.MeasureError(f"{waves.source}: leakage moves from {middle:.4g} W to {end:.4g} W over the "
                                       f"second half of the hold, so it has not settled")
        found.append(end)
    return found


def leakage_states(job):
    states = []
    for clock, data, stored in itertools.product((0, 1), repeat=3):
        when = logic.when({job.clock: clock, job.data: data, job.output: stored})
        states.append({"clock": clock, "data": data, "stored": stored, "when": when})
    return states


def run(job):
    """The measurements of one job and the CPU seconds it took: ngspice's and this thread's."""
    start = time.thread_time()
    with Session(job) as session:
        if job.kind == "clock_to_q":
            found = {"edges": clock_to_q(session)}
        elif job.kind == "pulse":
            found = {"pulse": {(high, level, slew): pulse_width(session, high, level, slew)
                               for high, level, slew in itertools.product((True, False), (1, 0), CONSTRAINT_SLEWS)}}
        elif job.kind == "pin_leakage":
            found = {"pins": pin_edges(session)}
            states = leakage_states(job)
            found["leakage"] = [{"when": state["when"], "power": watts}
                                for state, watts in zip(states, leakage(session, states))]
        else:
            kind, edge = job.kind.split("_")
            found = {"constraint": constraint(session, kind, edge == "rise")}
    found["simulations"] = session.simulations
    found["cpu"] = session.cpu + time.thread_time() - start
    return found


# result

def check_info(info):
    name = info["cell"]
    clock = info.get("clock")
    if clock not in info["inputs"]:
        raise CharError(f"{name}: clock {clock!r} is no input of the cell")
    others = [pin for pin in info["inputs"] if pin != clock]
    if len(others) != 1 or len(info["outputs"]) != 1:
        raise CharError(f"{name}: a D flip-flop has a clock, one data input and one output")
    data, output = others[0], info["outputs"][0]
    if info["function"] != {output: data}:
        raise CharError(f"{name}: function {info['function']} is not {output} = {data}")
    return clock, data, output


def plan_jobs(info, corner, folder):
    clock, data, output = check_info(info)
    node, holds_q = info["stored"]
    return [FlopJob(kind, info["cell"], corner, kind, Path(folder) / kind, list(info["ports"]), clock, data, output,
                    node, holds_q)
            for kind in KINDS]


def clock_arc(edges, clock, output, vdd, title):
    """The rising_edge arc from the clock to an output, from the edges {point: (output rises, output falls)} of
    its table. A rising output's energy loses the load's C V2."""
    arc = {"related": clock, "output": output, "sense": "non_unate", "type": "rising_edge"}
    shape = (len(plan.SLEWS), len(plan.LOADS))
    figures = {key: np.zeros(shape) for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                                "rise_power", "fall_power")}
    for row, column in np.ndindex(shape):
        rise, fall = edges[f"s{row}l{column}"]
        figures["cell_rise"][row, column] = rise.delay
        figures["rise_transition"][row, column] = rise.slew
        figures["cell_fall"][row, column] = fall.delay
        figures["fall_transition"][row, column] = fall.slew
        figures["rise_power"][row, column] = rise.energy - plan.LOADS[column] * 1e-12 * vdd ** 2
        figures["fall_power"][row, column] = fall.energy
    for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        if (figures[key] <= 0).any():
            raise measure.MeasureError(f"{title}: {key} of {output} holds a value of zero or less")
    return arc | {key: values.tolist() for key, values in figures.items()}


def constraint_tables(parts, clock, data, title):
    """The setup_rising and hold_rising groups of the data pin from the jobs setup_rise to hold_fall, each table
    by data row and clock column. Setup and hold that leave no window between them fail."""
    size = len(CONSTRAINT_SLEWS)
    constraints = []
    for kind in ("setup", "hold"):
        found = {"related": clock, "pin": data, "type": f"{kind}_rising"}
        for edge in ("rise", "fall"):
            values = parts[f"{kind}_{edge}"]["constraint"]
            found[f"{edge}_constraint"] = [[values[row, column] for column in range(size)] for row in range(size)]
        constraints.append(found)
    for edge in ("rise", "fall"):
        for row, column in itertools.product(range(size), repeat=2):
            setup, hold = (part[f"{edge}_constraint"][row][column] for part in constraints)
            if setup + hold <= 0:
                raise measure.MeasureError(f"{title}: setup {setup * 1e12:.4g} ps and hold {hold * 1e12:.4g} ps of D's "
                                           f"{edge} at point {row},{column} leave no window in which D must be stable")
    return constraints


def pin_figures(found, edges, clock, data, vdd, title):
    """Capacitance and internal energy of the clock and data pins from pin_edges() and the CLK to Q edges.

    Capacitance is the charge the input's source delivers over the swing, the largest over the states and the
    table's rising clock edges at its first point. Pin power is the largest energy of an edge of the pin that
    moves no output.
    """
    pins, pin_power = {}, {}
    charges = {pin: {way: [charge for charge, _, _ in found[pin][way]] for way in ("rise", "fall")}
               for pin in (clock, data)}
    charges[clock]["rise"] += [edge.input_charge for edge in edges["s0l0"]]
    for pin in (clock, data):
        rise = max(charge / vdd for charge in charges[pin]["rise"])
        fall = max(-charge / vdd for charge in charges[pin]["fall"])
        if min(rise, fall) <= 0:
            raise measure.MeasureError(f"{title}: input charge of {pin} gives a capacitance of {min(rise, fall):.4g} F")
        pins[pin] = {"rise_capacitance": rise, "fall_capacitance": fall}
        pin_power[pin] = {way: max(joules for _, joules, moves in found[pin][way] if not moves)
                          for way in ("rise", "fall")}
    return pins, pin_power


def frame(info, corner, kind, clock, data):
    """The keys that every result of a clocked cell opens with."""
    return {
        "cell": info["cell"], "corner": corner.name, "kind": kind,
        "conditions": {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "ports": info["ports"], "inputs": info["inputs"], "outputs": info["outputs"],
        "clock": clock, "data": data, "function": info["function"],
        "width": info["width"], "height": info["height"], "area": info["area"],
        "slews": [value * 1e-9 for value in plan.SLEWS], "loads": [value * 1e-12 for value in plan.LOADS],
        "thresholds": dict(plan.THRESHOLDS), "max_transition": plan.MAX_TRANSITION * 1e-9,
    }


def assemble(info, corner, parts):
    """The result of one cell at one corner from its jobs' measurements, {kind: found}.

    Each pulse width, at each clock slew of the constraint grid, is the worse of Q rising and Q falling.
    """
    name, vdd = info["cell"], corner.vdd
    clock, data, output = check_info(info)
    title = f"{name} at {corner.name}"
    edges = parts["clock_to_q"]["edges"]
    arc = clock_arc(edges, clock, output, vdd, title)
    constraints = constraint_tables(parts, clock, data, title)

    pulses = parts["pulse"]["pulse"]
    widths = {phase: [worst(pulses[high, level, slew] for level in (0, 1)) for slew in CONSTRAINT_SLEWS]
              for phase, high in (("high", True), ("low", False))}
    for phase, values in widths.items():
        if min(values) <= 0:
            raise measure.MeasureError(f"{title}: minimum pulse width {phase} is {min(values):.4g} s")
    others = parts["pin_leakage"]
    pins, pin_power = pin_figures(others["pins"], edges, clock, data, vdd, title)

    return frame(info, corner, "flop", clock, data) | {
        "arcs": [arc],
        "constraint_slews": {"data": [value * 1e-9 for value in CONSTRAINT_SLEWS],
                             "clock": [value * 1e-9 for value in CONSTRAINT_SLEWS]},
        "constraints": constraints,
        "min_pulse_width": widths,
        "pins": pins, "pin_power": pin_power,
        "leakage": others["leakage"],
        "cpu": sum(part["cpu"] for part in parts.values()),
    }


def characterise(infos, corners, netlists, build_dir, jobs, log):
    """{corner: {cell: result}} of the D flip-flops, with the failures; the same shape as char.characterise.

    Each cell at each corner is six ngspice sessions, each on one thread: the CLK to Q tables, setup and hold
    of each D edge over the constraint grid, and the pulse widths, pin capacitance and energy and leakage.
    """
    planned = {}
    for corner in corners:
        for name, info in infos.items():
            planned[corner.name, name] = plan_jobs(info, corner, Path(build_dir) / "char" / corner.name / name)
            for job in planned[corner.name, name]:
                prepare(job, netlists[name])
    count = sum(len(group) for group in planned.values())
    log(f"characterise {len(infos)} flip-flops at {len(corners)} corners in {count} ngspice sessions, {jobs} at a time")

    failures, results = [], {corner.name: {} for corner in corners}
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {key: {job.kind: pool.submit(run, job) for job in group} for key, group in planned.items()}
        for corner in corners:
            for name, info in infos.items():
                try:
                    parts = {kind: future.result() for kind, future in futures[corner.name, name].items()}
                    start = time.process_time()
                    result = assemble(info, corner, parts)
                    result["cpu"] += time.process_time() - start
                except ToolError as error:
                    failures.append(f"{name} at {corner.name}: {error}")
                    log(f"[{corner.name}] {name}: failed")
                    continue
                tables.save(result, result_path(build_dir, corner.name, name))
                results[corner.name][name] = result
                split = ", ".join(f"{kind} {part['cpu']:.1f}" for kind, part in parts.items())
                simulations = sum(part["simulations"] for part in parts.values())
                log(f"[{corner.name}] {name}: {len(parts)} jobs, {simulations} transients, "
                    f"{result['cpu']:.1f} CPU s ({split})")
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return results, failures
