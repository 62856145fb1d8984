import math
import os
from dataclasses import dataclass, field
from pathlib import Path

from ..netlist import SUPPLIES
from ..tools import ToolError, pdk_root, run_logged

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
OPTIONS = ".option klu method=gear reltol=1e-4 trtol=0.2 chgtol=1e-16 abstol=1e-13 vntol=1e-7 itl4=100 seed=1"
WAVES = "waves"

# Bounds of every transient, in s and F, and the samples it takes at its largest time step. A unit
# slip in the plan lands far outside them and fails before its deck is written. The ngspice time-out is
# only a watchdog.
LIMITS = {"slew": (1e-12, 5e-9), "ramp": (1e-12, 10e-9), "load": (0.1e-15, 1e-12), "stop": (0.5e-9, 100e-9),
          "samples": (50, 5000)}
UNITS = {"slew": "s", "ramp": "s", "load": "F", "stop": "s", "samples": ""}


class PlanError(ToolError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Point:
    name: str
    slew: float
    load: float
    start: float
    ramp: float
    window: float
    step: float

    @property
    def stop(self):
        return self.start + 2 * self.window


@dataclass
class Job:
    name: str
    cell: str
    corner: Corner
    kind: str
    folder: Path
    ports: list
    related: str = ""
    output: str = ""
    side: dict = field(default_factory=dict)
    function: str = ""
    points: list = field(default_factory=list)
    states: list = field(default_factory=list)

    @property
    def deck(self):
        return self.folder / "deck.sp"

    @property
    def log(self):
        return self.folder / "deck.log"


def models(process):
    path = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise ToolError(f"model file {path} not found")
    return f'.lib "{path}" {process}'


def node(port):
    return port.lower()


def supplies(vdd):
    return {"VGND": 0.0, "VNB": 0.0, "VPB": vdd, "VPWR": vdd}


def _circuit(job, inputs):
    corner = job.corner
    lines = [
        f"* rift characterisation: {job.cell} at {corner.name}, job {job.name}",
        models(corner.process),
        '.include "cell.spice"',
        f".temp {corner.temp:g}",
        OPTIONS,
        f"xdut {' '.join(node(port) for port in job.ports)} {job.cell}",
    ]
    for port, volts in supplies(corner.vdd).items():
        lines.append(f"v{node(port)} {node(port)} 0 {volts:g}")
    return lines + inputs


def circuit(job, inputs):
    """A deck's title, models, options, cell and supplies, then the lines of its inputs."""
    return _circuit(job, inputs)


def probes(job):
    names = [f"v({node(job.related)})", f"v({node(job.output)})"]
    names += [f"i(v{node(port)})" for port in SUPPLIES]
    return names + [f"i(v{node(job.related)})"]


def check(cell, points):
    """Each point's figures against LIMITS."""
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


def timing_deck(job):
    """One transient for each point: the related input rises, then falls, with the output loaded."""
    if not job.points:
        raise ToolError(f"job {job.name} of {job.cell} has no points")
    check(job.cell, job.points)
    vdd, first = job.corner.vdd, job.points[0]
    related = node(job.related)
    inputs = [f".param ramp={first.ramp:.12g} load={first.load:.12g} rise_at={first.start:.12g} fall_at={first.start + first.window:.12g}",
              f"v{related} {related} 0 pwl(0 0 'rise_at' 0 'rise_at+ramp' {vdd:g} 'fall_at' {vdd:g} 'fall_at+ramp' 0)"]
    for pin, level in job.side.items():
        inputs.append(f"v{node(pin)} {node(pin)} 0 {vdd * level:g}")
    inputs.append(f"cload {node(job.output)} 0 'load'")
    lines = _circuit(job, inputs) + [".control", "set wr_singlescale", "set wr_vecnames"]
    for point in job.points:
        lines += [f"alterparam ramp={point.ramp:.12g}",
                  f"alterparam load={point.load:.12g}",
                  f"alterparam rise_at={point.start:.12g}",
                  f"alterparam fall_at={point.start + point.window:.12g}",
                  "reset",
                  f"tran {point.step / 10:.4g} {point.stop:.12g} 0 {point.step:.4g}",
                  f"wrdata {WAVES}/{point.name}.txt {' '.join(probes(job))}",
                  "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def leakage_deck(job):
    """An operating point for each input state, at a gmin low enough not to swamp the leakage."""
    vdd = job.corner.vdd
    inputs = [f"v{node(pin)} {node(pin)} 0 0" for pin in job.states[0]["inputs"]]
    lines = _circuit(job, inputs) + [".option gmin=1e-15", ".control", "set numdgt=10"]
    power = " + ".join(f"{volts:g} * (-i(v{node(port)}))" for port, volts in supplies(vdd).items() if volts)
    for state in job.states:
        for pin, level in state["inputs"].items():
            lines.append(f"alter v{node(pin)} dc = {vdd * level:g}")
        # an input that reaches diffusion (a pass device) feeds the cell from its driver, so every held
        # input is a source of the cell's leakage too
        held = "".join(f" + {vdd * level:g} * (-i(v{node(pin)}))" for pin, level in state["inputs"].items() if level)
        lines += ["op", f"let leak_{state['name']} = {power}{held}", f"print leak_{state['name']}"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def prepare(job, netlist):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise ToolError(f"cannot read netlist {netlist}: {error.strerror}") from None
    if job.kind == "timing":
        body = timing_deck(job)
    elif job.kind == "leakage":
        body = leakage_deck(job)
    else:
        raise ToolError(f"job {job.name}: unknown kind {job.kind}")
    job.folder.mkdir(parents=True, exist_ok=True)
    (job.folder / ".spiceinit").write_text(SPICEINIT)
    (job.folder / "cell.spice").write_text(text)
    if job.kind == "timing":
        (job.folder / WAVES).mkdir(exist_ok=True)
        for old in (job.folder / WAVES).glob("*.txt"):
            old.unlink()
    job.log.unlink(missing_ok=True)
    job.deck.write_text(body)
    return job.deck


def run(job, timeout=1200):
    """CPU seconds of one ngspice run; the time-out is only a watchdog."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    return run_logged(["ngspice", "-b", job.deck.name], job.folder, job.log, env=env, timeout=timeout)
