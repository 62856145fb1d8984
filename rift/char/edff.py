import itertools
import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..tools import ToolError
from . import CharError, deck, flop, measure, plan, result_path, tables
from .flop import CONSTRAINT_SLEWS, RESOLUTION, SEARCH_LIMIT, SearchError, Source

# nodes of the extracted netlist: the end of the delay line, and the ERR latch, whose inverse drives ERR
DELAYED = "clkd"
LATCH = "l"

# ERR is raised where it ends above flop.CAPTURED of VDD, read ERR_SETTLE after CLK has fallen and the ERR latch
# has closed.
ERR_SETTLE = 0.2e-9

# Each window of the CLK to Q tables lasts at least WINDOW_SETTLE past Td, so that the delay line, the shadow
# and ERR latches and their energy have settled by its end.
WINDOW_SETTLE = 0.5e-9

# Every session runs with ngspice's own charge tolerance and a looser truncation error than deck.OPTIONS has,
# since the cell has three times the devices of rs_dff_1. These no longer hold the step down across an output
# edge into a light load, so each table transient takes steps of at most table_step(), whatever its input ramp.
SESSION_OPTIONS = ("option chgtol=1e-14 trtol=1",)

# The opening clock cycle of every transient stays high long enough for the delay line and the ERR latch to
# settle at ss, and low long enough for CLKD to fall and the shadow latch to take D.
PRIME = (2e-9, 1e-9)

# Td is read from a transient with CLK high for LINE_HIGH and then low for LINE_LOW, each past its ramp.
LINE_HIGH = 2e-9
LINE_LOW = 1e-9

# D that changes ARRIVAL of Td after CLK rises is well inside the window, and D whose ramp starts AFTER times Td
# after CLK rises is past it. The hold search runs between the two, with CLK high until flop.PULSE_GAP after D's
# ramp at the later. A slow D edge passes the input inverter late, so where D at ARRIVAL raises no ERR the search
# starts from the first of INSIDE that does.
ARRIVAL = 0.5
INSIDE = (ARRIVAL, 0.25, 0.1)
AFTER = 1.5

# The error at the closing edge arrives max(EDGE_OFFSET, EDGE_SHARE of the hold) before the hold, and data on
# time that far after it. A pulse width is MARGIN times the shortest that keeps ERR right, and a high phase
# SHORT times the quoted one must lose the error.
EDGE_OFFSET = 5e-12
EDGE_SHARE = 0.02
MARGIN = 1.1
SHORT = 0.7

# EN closes a few gate delays after CLK falls, so an error can be latched by a high phase that ends before the
# error arrives. One of SHORTEST of the arrival ends with EN closed long before the error comes.
SHORTEST = 0.5

# ERR is read for the pulse widths no sooner than LATE times Td after CLK rises, when an error that EN took at
# CLKD's rise has reached the ERR output
LATE = 2

# first step of a search seeded from a guess that adds the shifts of a row and a column
GUESS_STEP = 2e-12

# The steps of the pin sequence are PIN_SLOTS times Td apart, so that D never moves inside the window.
PIN_SLOTS = 2

# jobs in the order they are started; a job waits only for jobs started before it
KINDS = ("hold_rise", "hold_fall", "tables", "pulse_pins")
NEEDS = {"pulse_pins": ("hold_rise", "hold_fall")}


def table_step(point):
    """The largest time step (s) of a table point's transient, plan.STEPS_PER_EDGE of them over its output edge."""
    return plan.output_edge(point.load) / plan.STEPS_PER_EDGE


# search

def boundary(fails, failing, passing, seed=None, step=flop.NEIGHBOUR_STEP, resolution=RESOLUTION,
             limit=SEARCH_LIMIT):
    """The least value (s) between failing and passing at which fails(value) is false, to within resolution.

    fails tells whether D at a separation from the clock edge still raises ERR, or whether a pulse of a width
    still spoils it. It must fail at failing and pass at passing, the larger. With a seed, a neighbouring grid
    point's answer, the bracket is sought around the seed first, in steps that double and never pass either
    end. Bisection then halves the bracket and returns its passing end. The search fails after limit
    simulations, on a judgement that is not a bool, and where an end does not do as it should.
    """
    if not failing < passing:
        raise SearchError(f"the failing end {failing * 1e12:.4g} ps does not lie below the passing end "
                          f"{passing * 1e12:.4g} ps")
    count = 0

    def judge(at):
        nonlocal count
        if count >= limit:
            raise SearchError(f"no boundary found to {resolution * 1e12:g} ps within {limit} simulations")
        count += 1
        found = fails(at)
        if not isinstance(found, bool):
            raise SearchError(f"the judgement {found!r} at {at * 1e12:.4g} ps is neither true nor false")
        return found

    def floor():
        if not judge(failing):
            raise SearchError(f"{failing * 1e12:.4g} ps, where the search starts failing, passes")

    def ceiling():
        if judge(passing):
            raise SearchError(f"{passing * 1e12:.4g} ps, where the search ends passing, fails")

    if seed is None or not failing < seed < passing:
        floor()
        ceiling()
        low, high = failing, passing
    elif judge(seed):
        low, at = seed, seed + step
        while True:
            if at >= passing:
                ceiling()
                high = passing
                break
            if not judge(at):
                high = at
                break
            low, step = at, 2 * step
            at = low + step
    else:
        high, at = seed, seed - step
        while True:
            if at <= failing:
                floor()
                low = failing
                break
            if judge(at):
                low = at
                break
            high, step = at, 2 * step
            at = high - step

    while high - low > resolution:
        middle = (low + high) / 2
        if judge(middle):
            low = middle
        else:
            high = middle
    return high


def guess(found, row, column, shifts=None):
    """(seed, step) for the constraint at (row, column) of the grid from those found so far, {(row, column): s}.

    Constraints shift with the data slew by rows and with the clock slew by columns, each nearly alone, so a
    point whose row before and column beside are both found takes the sum of their shifts, with GUESS_STEP.
    Where shifts gives how a column moves the constraint (Td for the hold), a point of the first row takes its
    neighbour moved by that, with GUESS_STEP, and else its neighbour, with flop.NEIGHBOUR_STEP. The first point
    of a later row takes the point above it, and the first point of the grid has no seed.
    """
    beside = [other for other in range(len(CONSTRAINT_SLEWS)) if other != column and (row, other) in found]
    for other in beside:
        if (row - 1, column) in found and (row - 1, other) in found:
            return found[row, other] + found[row - 1, column] - found[row - 1, other], GUESS_STEP
    if beside and shifts:
        other = beside[-1]
        return found[row, other] + shifts[column] - shifts[other], GUESS_STEP
    if beside:
        return found[row, beside[-1]], flop.NEIGHBOUR_STEP
    if (row - 1, column) in found:
        return found[row - 1, column], flop.NEIGHBOUR_STEP
    return None, flop.NEIGHBOUR_STEP


def setup_guess(found, row, column, references):
    """guess() for the setup grid, where a slower clock edge moves the setup down by as much as it delays Q."""
    return guess(found, row, column, {key: -value for key, value in references.items()})


def latest(table, column):
    """(row, value) of the latest hold in one clock column of a table {(row, column): s}."""
    rows = sorted(row for row, other in table if other == column)
    if not rows:
        raise SearchError(f"no hold in clock column {column}")
    row = max(rows, key=lambda row: table[row, column])
    return row, table[row, column]


def offset(hold):
    """How far inside or past the hold an arrival at the closing edge lies."""
    return max(EDGE_OFFSET, EDGE_SHARE * abs(hold))


def quoted(error, output):
    """The pulse widths that Liberty states, {"high"|"low": [s by clock slew]}, from the shortest that keep ERR
    right, {phase: [s]}, and the shortest that keep Q right, {phase: [s, or None where Q is right at MARGIN
    times the first]}. Each is MARGIN times the first, and never less than the second."""
    widths = {}
    for phase in ("high", "low"):
        if len(error[phase]) != len(output[phase]):
            raise SearchError(f"{len(error[phase])} {phase} widths from ERR against {len(output[phase])} from Q")
        widths[phase] = [MARGIN * by_error if by_output is None else max(MARGIN * by_error, by_output)
                         for by_error, by_output in zip(error[phase], output[phase])]
        if not all(math.isfinite(value) and value > 0 for value in widths[phase]):
            raise SearchError(f"minimum pulse width {phase} holds {widths[phase]}, not positive numbers")
    return widths


# measurement

def raised(waves, job, vdd, at):
    """Whether ERR is above flop.CAPTURED of VDD at a time."""
    value = float(np.interp(at, waves.time, waves[f"v({deck.node(job.error)})"]))
    return value > flop.CAPTURED * vdd


def holds(waves, job, vdd, level, at):
    """Whether Q is within flop.CAPTURED of level at a time."""
    value = float(np.interp(at, waves.time, waves[f"v({deck.node(job.output)})"]))
    return abs(value - level * vdd) <= flop.CAPTURED * vdd


def delay_line(session, slew):
    """Td of the rising and of the falling edge of CLK (s), CLK 50 % to CLKD 50 %, with CLK edges of slew (ns)."""
    job, vdd = session.job, session.vdd
    ramp = plan.ramp(slew * 1e-9)
    session.store(0)
    rises = plan.EDGE_START + ramp / 2
    falls = rises + ramp + LINE_HIGH
    stop = falls + ramp / 2 + LINE_LOW
    clock = Source(0, [(rises, ramp), (falls, ramp)])
    waves = session.transient(f"line_{slew:g}", clock, Source(0), flop.PULSE_LOAD * 1e-12, stop, flop.SEARCH_STEP)
    level = plan.THRESHOLDS["input"] * vdd
    delayed = f"v(xdut.{DELAYED})"
    found = []
    for rising, start, end in ((True, rises - ramp / 2, falls - ramp / 2), (False, falls - ramp / 2, stop)):
        measure.settled(waves, delayed, vdd if rising else 0.0, vdd, end)
        cause = measure.crossing(waves, f"v({deck.node(job.clock)})", level, rising, start, end)
        effect = measure.crossing(waves, delayed, level, rising, start, end, last=True)
        if effect <= cause:
            raise measure.MeasureError(f"{waves.source}: {delayed} crosses before the clock does")
        found.append(effect - cause)
    flop.quiet(waves, job, vdd, stop)
    return tuple(found)


def error_waves(session, before, clock_ramp, data_ramp, arrival, high, after=0.0):
    """The transient of one CLK pulse high for high (s), with D leaving before at arrival (s) after CLK rises,
    both 50 % points, and the time at which ERR is read: ERR_SETTLE after CLK has fallen, and no sooner than
    after (s) from CLK's rise. Q starts at the other value, so that the edge moves it. A pulse narrower than its
    ramp is a runt."""
    session.store(1 - before)
    middle = plan.EDGE_START + max(clock_ramp / 2, data_ramp / 2 - arrival)
    clock = Source(0, [(middle, clock_ramp), (middle + high, clock_ramp)], runts=True)
    data = Source(before, [(middle + arrival, data_ramp)])
    stop = max(middle + high + clock_ramp / 2 + ERR_SETTLE, middle + after, flop.STOPS[0])
    return session.transient("error", clock, data, flop.CONSTRAINT_LOAD * 1e-12, stop, flop.SEARCH_STEP), stop


def error_pulse(session, before, clock_ramp, data_ramp, arrival, high, after=0.0):
    """(ERR raised, Q kept) after the pulse of error_waves()."""
    waves, stop = error_waves(session, before, clock_ramp, data_ramp, arrival, high, after)
    return raised(waves, session.job, session.vdd, stop), holds(waves, session.job, session.vdd, before, stop)


def error_latched(session, before, clock_ramp, data_ramp, arrival, high, after=0.0):
    """Whether ERR is within flop.CAPTURED of VDD after the pulse of error_waves(), so that the ERR latch has
    taken the error whole and not only been disturbed by it."""
    waves, stop = error_waves(session, before, clock_ramp, data_ramp, arrival, high, after)
    value = float(np.interp(stop, waves.time, waves[f"v({deck.node(session.job.error)})"]))
    return value >= (1 - flop.CAPTURED) * session.vdd


def on_time(session, before, clock_ramp, data_ramp, arrival, high, width, settle):
    """Whether data on time passes clean: CLK rises with D at before, D moves arrival (s) later, CLK falls
    after high (s) and rises again after a low phase of width (s), a runt where that is narrower than the ramp,
    and after a high phase of settle (s) ERR must be low and Q must hold the new value."""
    job, vdd = session.job, session.vdd
    session.store(1 - before)
    first = plan.EDGE_START + clock_ramp / 2
    falls = first + high
    second = falls + width
    last = second + settle
    clock = Source(0, [(first, clock_ramp), (falls, clock_ramp), (second, clock_ramp), (last, clock_ramp)], runts=True)
    data = Source(before, [(first + arrival, data_ramp)])
    stop = last + clock_ramp / 2 + ERR_SETTLE
    waves = session.transient("on_time", clock, data, flop.CONSTRAINT_LOAD * 1e-12, stop, flop.SEARCH_STEP)
    return not raised(waves, job, vdd, stop) and holds(waves, job, vdd, 1 - before, stop)


# jobs

def clock_to_err(session, lines, points=None):
    """CLK to ERR at each table point, the load on ERR, {point: (edge where ERR rises, edge where it falls)}, with
    Td of CLK rising and falling at each slew (ns) in lines. points, by default plan.grid(), may name fewer.

    One transient for each point. CLK rises with D at Q's value, and D rises ARRIVAL of Td later, so that only
    the shadow latch takes it and ERR rises. CLK falls, D returns, and at the next rising edge both latches take
    it and ERR falls. Each phase of CLK is a window of plan.point and Td long. Delays, transitions and energy
    are measured as for CLK to Q.
    """
    job, vdd = session.job, session.vdd
    fast = plan.ramp(plan.SLEWS[0] * 1e-9)
    columns = measure.Probes(f"v({deck.node(job.clock)})", f"v({deck.node(job.error)})",
                             f"i(v{deck.node(job.clock)})", flop.probes(job, vdd).supplies)
    found = {}
    slews = {point.name: slew for point, (slew, _) in zip(plan.grid(), itertools.product(plan.SLEWS, plan.LOADS))}
    for point in plan.grid() if points is None else points:
        rising, falling = lines[slews[point.name]]
        session.store(0)
        start, ramp = point.start, point.ramp
        first = start + ramp / 2
        falls = first + point.window + rising
        second = falls + point.window + falling
        stop = second + point.window + rising
        clock = Source(0, [(first, ramp), (falls, ramp), (second, ramp)])
        data = Source(0, [(first + ARRIVAL * rising, fast), (falls + ramp / 2 + fast / 2, fast)])
        waves = session.transient(point.name, clock, data, flop.CONSTRAINT_LOAD * 1e-12, stop, table_step(point),
                                  error_load=point.load)
        if not raised(waves, job, vdd, falls - ramp / 2):
            raise measure.MeasureError(f"{waves.source}: {job.error} does not rise for D inside the window")
        for at in (falls - ramp / 2, stop):
            if not holds(waves, job, vdd, 0, at):
                raise measure.MeasureError(f"{waves.source}: {job.output} does not keep its value")
        rise = measure.output_edge(waves, columns, True, True, vdd, plan.THRESHOLDS, (start, falls - ramp / 2))
        fall = measure.output_edge(waves, columns, True, False, vdd, plan.THRESHOLDS, (second - ramp / 2, stop))
        found[point.name] = (rise, fall)
    return found


def hold(session, rising):
    """Hold of one D edge at each point of the constraint grid, {(D row, CLK column): s}: the least separation,
    D 50 % less CLK 50 %, at which D changing after the rising edge no longer raises ERR.

    Each search runs between inside(), inside the window, and AFTER times Td plus D's ramp, past it, with
    CLK high until flop.PULSE_GAP after D's latest ramp. The grid is walked as in flop.constraint, and each
    point is seeded by guess(), with Td as the shift of a column.
    """
    before = 0 if rising else 1
    lines = {column: delay_line(session, slew) for column, slew in enumerate(CONSTRAINT_SLEWS)}
    delays = [lines[column][0] for column in range(len(CONSTRAINT_SLEWS))]
    found, shares = {}, {}
    for row, slew in enumerate(CONSTRAINT_SLEWS):
        columns = list(enumerate(CONSTRAINT_SLEWS))
        for column, clock_slew in columns if row % 2 == 0 else columns[::-1]:
            clock_ramp, data_ramp = plan.ramp(clock_slew * 1e-9), plan.ramp(slew * 1e-9)
            after = AFTER * delays[column] + data_ramp
            high = after + (data_ramp + clock_ramp) / 2 + flop.PULSE_GAP

            def disturbed(separation):
                error, kept = error_pulse(session, before, clock_ramp, data_ramp, separation, high)
                if not kept:
                    raise measure.MeasureError(f"{session.job.log}: D {separation * 1e12:.4g} ps after the edge "
                                               f"changes {session.job.output}")
                return error

            # the inverter delays a D edge of one slew alike at every clock slew
            if row not in shares:
                shares[row] = inside(disturbed, delays[column])
            seed, step = guess(found, row, column, delays)
            found[row, column] = boundary(disturbed, shares[row] * delays[column], after, seed, step)
    return found


def inside(disturbed, delay):
    """The first share of INSIDE at which D arriving that share of Td after the edge raises ERR."""
    for share in INSIDE:
        if disturbed(share * delay):
            return share
    raise SearchError(f"no arrival of D at {', '.join(f'{share:g}' for share in INSIDE)} of Td "
                      f"({delay * 1e12:.4g} ps) after the edge raises ERR")


def output_widths(session, candidates):
    """The shortest CLK phases that keep Q right, {"high"|"low": [s, or None by clock slew]}, where MARGIN times
    the ERR widths, candidates {phase: [s]}, may not be enough.

    Q must take each level within flop.PUSH_OUT, as flop.pulse_width has it, runts allowed. Where it does at the
    candidate width with Q rising and falling, that width keeps Q right and the entry is None, which saves the
    search. Otherwise the entry is the worse of the two shortest widths, searched from the candidate.
    """
    found = {}
    for phase, high in (("high", True), ("low", False)):
        found[phase] = []
        for column, slew in enumerate(CONSTRAINT_SLEWS):
            candidate, needed = candidates[phase][column], []
            for level in (1, 0):
                delay, reference = flop.pulse_delay(session, high, level, slew, runts=True)
                if not flop.passes(delay(candidate), reference):
                    needed.append(flop.pulse_width(session, high, level, slew, runts=True, seed=candidate))
            found[phase].append(flop.worst(needed) if needed else None)
    return found


def error_widths(session, wait):
    """The shortest CLK phases that keep ERR right at each clock slew of the constraint grid, and the pulse widths
    that Liberty states, from them, from output_widths() and from the holds that wait(kind) gives.

    High: an error arrives offset() before the latest hold of a D edge at that clock slew, and CLK must stay
    high long enough for ERR to latch it whole. Low: data on time arrives offset() after that hold, and after a low
    phase and the next rising edge ERR must stay low with Q taking the data. Phases narrower than the clock's
    ramp are runts. Each is the worse of the two D edges, and each search is seeded from the one before. The
    low width is never less than MARGIN times the fall of CLKD at that slew.
    A high phase SHORT times the quoted one must lose the error of both D edges, leaving ERR undisturbed.
    """
    holds = {edge: wait(f"hold_{edge}")["constraint"] for edge in ("rise", "fall")}
    lines = {column: delay_line(session, slew) for column, slew in enumerate(CONSTRAINT_SLEWS)}
    found = {"high": {}, "low": {}}
    seeds, stimuli = {}, {}
    for column, clock_slew in enumerate(CONSTRAINT_SLEWS):
        clock_ramp = plan.ramp(clock_slew * 1e-9)
        rising, falling = lines[column]
        for edge in ("rise", "fall"):
            before = 0 if edge == "rise" else 1
            row, value = latest(holds[edge], column)
            data_ramp = plan.ramp(CONSTRAINT_SLEWS[row] * 1e-9)
            early, late = value - offset(value), value + offset(value)

            # EN can open as late as CLKD's rise and still take the error after CLK has fallen, so ERR is read
            # once the ERR latch and its output have had LATE times Td
            def lost(width, before=before, clock_ramp=clock_ramp, data_ramp=data_ramp, early=early, late=LATE * rising):
                return not error_latched(session, before, clock_ramp, data_ramp, early, width, late)

            def kept(width, before=before, clock_ramp=clock_ramp, data_ramp=data_ramp, early=early, late=LATE * rising):
                return error_pulse(session, before, clock_ramp, data_ramp, early, width, late)[0]

            passing = max(AFTER * rising + data_ramp + (data_ramp + clock_ramp) / 2 + flop.PULSE_GAP,
                          early + flop.PULSE_GAP)
            # the shortest high phase follows the arrival of the error from one edge and clock slew to the next
            excess = seeds.get("high")
            seed = None if excess is None else early + excess
            found["high"][edge, column] = boundary(lost, SHORTEST * early, passing, seed, 4 * GUESS_STEP)
            seeds["high"] = found["high"][edge, column] - early
            stimuli[edge, column] = kept

            high = late + (data_ramp + clock_ramp) / 2 + flop.PULSE_GAP
            settle = rising + clock_ramp + flop.PULSE_GAP

            def spoilt(width, before=before, clock_ramp=clock_ramp, data_ramp=data_ramp, late=late, high=high,
                        settle=settle):
                return not on_time(session, before, clock_ramp, data_ramp, late, high, width, settle)

            # a low phase of a picosecond never lets the master take D
            found["low"][edge, column] = boundary(spoilt, RESOLUTION, falling + clock_ramp + flop.PULSE_GAP,
                                                  seeds.get("low"), 4 * GUESS_STEP)
            seeds["low"] = found["low"][edge, column]

    error = {phase: [flop.worst(found[phase][edge, column] for edge in ("rise", "fall"))
                     for column in range(len(CONSTRAINT_SLEWS))] for phase in ("high", "low")}
    output = output_widths(session, {phase: [MARGIN * value for value in values] for phase, values in error.items()})
    widths = quoted(error, output)
    # CLKD must have fallen, and the shadow latch opened, before CLK rises again
    for column, (_, falling) in lines.items():
        widths["low"][column] = max(widths["low"][column], MARGIN * falling)
    for (edge, column), kept in stimuli.items():
        width = SHORT * widths["high"][column]
        if kept(width):
            raise measure.MeasureError(f"{session.job.log}: a CLK high phase of {width * 1e12:.4g} ps, {SHORT:g} of "
                                       f"the minimum, still latches an error of D's {edge} at the closing edge")
    return {"error": error, "output": output, "widths": widths}


def run(job, wait):
    """The measurements of one job and the CPU seconds it took: ngspice's and this thread's. wait(kind) gives
    the measurements of another job of the same cell and corner."""
    start = time.thread_time()
    with flop.Session(job, options=SESSION_OPTIONS, prime=PRIME) as session:
        if job.kind == "tables":
            lines = {slew: delay_line(session, slew) for slew in plan.SLEWS}
            found = {"err_edges": clock_to_err(session, lines), "lines": lines}
            # the delay line and the ERR latch settle within each window, where its energy ends
            found["edges"] = flop.clock_to_q(session, max(rising for rising, _ in lines.values()) + WINDOW_SETTLE,
                                             table_step)
            found["setup"] = {edge: flop.constraint(session, "setup", edge == "rise", setup_guess)
                              for edge in ("rise", "fall")}
        elif job.kind == "pulse_pins":
            found = error_widths(session, wait)
            rising, _ = delay_line(session, flop.PIN_SLEW)
            found["pins"] = flop.pin_edges(session, max(flop.PIN_SLOT, PIN_SLOTS * rising))
            states = flop.leakage_states(job)
            watts = flop.leakage(session, states, max(flop.LEAKAGE_SLOT, rising))
            found["leakage"] = [{"when": state["when"], "power": power} for state, power in zip(states, watts)]
        else:
            found = {"constraint": hold(session, job.kind == "hold_rise")}
    found["simulations"] = session.simulations
    found["cpu"] = session.cpu + time.thread_time() - start
    return found


# result

def check_info(info):
    name, error = info["cell"], info.get("error")
    if error not in info["outputs"]:
        raise CharError(f"{name}: error output {error!r} is no output of the cell")
    clock, data, output = flop.check_info(info | {"outputs": [pin for pin in info["outputs"] if pin != error]})
    return clock, data, output, error


def deck_lines(job):
    """The load on ERR, and ERR low at the start."""
    return [f"cerr {deck.node(job.error)} 0 {flop.CONSTRAINT_LOAD * 1e-12:.12g}",
            f".ic v(xdut.{LATCH})={job.corner.vdd:g}"]


def plan_jobs(info, corner, folder):
    clock, data, output, error = check_info(info)
    node, holds_q = info["stored"]
    return [flop.FlopJob(kind, info["cell"], corner, kind, Path(folder) / kind, list(info["ports"]), clock, data,
                         output, node, holds_q, error, (DELAYED,))
            for kind in KINDS]


def assemble(info, corner, parts):
    """The result of one cell at one corner from its jobs' measurements, {kind: found}: that of a flop, with the
    CLK to ERR arc, the hold of D where ERR can no longer be disturbed, pulse widths that keep both Q and ERR
    right, and Td at each clock slew of the constraint grid."""
    name, vdd = info["cell"], corner.vdd
    clock, data, output, error = check_info(info)
    title = f"{name} at {corner.name}"
    found = parts["tables"]
    arcs = [flop.clock_arc(found["edges"], clock, output, vdd, title),
            flop.clock_arc(found["err_edges"], clock, error, vdd, title)]
    constraints = flop.constraint_tables({"setup_rise": {"constraint": found["setup"]["rise"]},
                                          "setup_fall": {"constraint": found["setup"]["fall"]},
                                          "hold_rise": parts["hold_rise"], "hold_fall": parts["hold_fall"]},
                                         clock, data, title)

    delay = {way: [found["lines"][slew][number] for slew in CONSTRAINT_SLEWS]
             for number, way in enumerate(("rise", "fall"))}
    for way, values in delay.items():
        if min(values) <= 0:
            raise measure.MeasureError(f"{title}: Td of CLK's {way} is {min(values):.4g} s")
    pulses = parts["pulse_pins"]
    pins, pin_power = flop.pin_figures(pulses["pins"], found["edges"], clock, data, vdd, title)

    return flop.frame(info, corner, "edff", clock, data) | {
        "error": error,
        "arcs": arcs,
        "constraint_slews": {"data": [value * 1e-9 for value in CONSTRAINT_SLEWS],
                             "clock": [value * 1e-9 for value in CONSTRAINT_SLEWS]},
        "constraints": constraints,
        "min_pulse_width": pulses["widths"],
        "pulse_width_by_output": {"error": pulses["error"], "output": pulses["output"], "margin": MARGIN},
        "delay_line": delay,
        "pins": pins, "pin_power": pin_power,
        "leakage": pulses["leakage"],
        "cpu": sum(part["cpu"] for part in parts.values()),
    }


def characterise(infos, corners, netlists, build_dir, jobs, log):
    """{corner: {cell: result}} of the error-detecting flip-flops, with the failures; the shape of
    flop.characterise.

    Each cell at each corner is four ngspice sessions, each on one thread: the hold of each D edge, the CLK to
    ERR and CLK to Q tables with the setup of both D edges, and last the pulse widths, which wait for the holds,
    with pin capacitance, energy and leakage.
    """
    planned = {}
    for corner in corners:
        for name, info in infos.items():
            planned[corner.name, name] = plan_jobs(info, corner, Path(build_dir) / "char" / corner.name / name)
            for job in planned[corner.name, name]:
                flop.prepare(job, netlists[name], deck_lines(job))
    count = sum(len(group) for group in planned.values())
    log(f"characterise {len(infos)} error-detecting flip-flops at {len(corners)} corners in {count} ngspice "
        f"sessions, {jobs} at a time")

    failures, results = [], {corner.name: {} for corner in corners}
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {}
        for key, group in planned.items():
            started = futures[key] = {}

            def wait(kind, started=started):
                return started[kind].result()

            # the pool takes jobs in order, so a job that waits only for earlier ones cannot stall it
            for job in group:
                if any(need not in started for need in NEEDS.get(job.kind, ())):
                    raise CharError(f"job {job.kind} is started before a job it waits for")
                started[job.kind] = pool.submit(run, job, wait)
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
                slews = "/".join(f"{slew * 1e3:g}" for slew in CONSTRAINT_SLEWS)
                delay = {way: "/".join(f"{value * 1e12:.0f}" for value in values)
                         for way, values in result["delay_line"].items()}
                log(f"[{corner.name}] {name}: {len(parts)} jobs, {simulations} transients, "
                    f"{result['cpu']:.1f} CPU s ({split}); Td {delay['rise']} ps rising and {delay['fall']} ps "
                    f"falling at CLK slews {slews} ps")
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return results, failures
