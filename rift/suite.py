import json
import os
import re
import shutil
import signal
import subprocess
import time
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from . import flow
from .tools import ToolError, workers

ROOT = Path(__file__).resolve().parent.parent
SUITE_DIR = ROOT / "tests" / "cases" / "router"
PENDING = ROOT / "signoff" / "pending"
NAME = "router_suite"
TAP = "rs_tap_1"
CHECKS = ("drc", "lvs", "abutment", "lef")
HS_LEF = Path("platforms") / "sky130hs" / "lef" / "sky130_fd_sc_hs_merged.lef"
HS_TLEF = Path("platforms") / "sky130hs" / "lef" / "sky130_fd_sc_hs.tlef"
TIMEOUT = 900
NOT_RUN = "not run (missed)"
PLAN = "plan:suite:"


class SuiteError(ToolError):
    pass


@dataclass
class Entry:
    name: str
    kit: str


def read_suite(path, cells_dir=None):
    """The [[cell]] tables of suite.toml, each checked for its name, its kit cell and its two files."""
    path = Path(path)
    cells_dir = Path(cells_dir) if cells_dir else path.parent
    if not path.is_file():
        raise SuiteError(f"suite list {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SuiteError(f"{path}: not valid TOML: {error}") from None
    unknown = set(data) - {"cell"}
    if unknown:
        raise SuiteError(f"{path}: unknown key {', '.join(sorted(unknown))} (only [[cell]] tables)")
    tables = data.get("cell")
    if not isinstance(tables, list) or not tables:
        raise SuiteError(f"{path}: no [[cell]] tables")
    entries, seen = [], set()
    for number, table in enumerate(tables, 1):
        where = f"{path}: [[cell]] number {number}"
        if not isinstance(table, dict):
            raise SuiteError(f"{where} is not a table")
        name = table.get("name")
        if isinstance(name, str) and name:
            where += f" ({name})"
        unknown = set(table) - {"name", "kit"}
        if unknown:
            raise SuiteError(f"{where}: unknown key {', '.join(sorted(unknown))}")
        for key in ("name", "kit"):
            value = table.get(key)
            if value is None:
                raise SuiteError(f"{where} has no {key}")
            if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z0-9_]+", value):
                raise SuiteError(f"{where}: {key} {value!r} is not a cell name")
        if name in seen:
            raise SuiteError(f"{where}: {name} is listed twice")
        seen.add(name)
        for suffix in (".spice", ".py"):
            if not (cells_dir / f"{name}{suffix}").is_file():
                raise SuiteError(f"{where}: {cells_dir / (name + suffix)} not found")
        entries.append(Entry(name, table["kit"]))
    return entries


@dataclass
class KitCell:
    name: str
    width: Decimal
    site: str
    site_width: Decimal
    sites: int


def kit_paths(environ=None):
    environ = os.environ if environ is None else environ
    home = environ.get("FLOW_HOME")
    if not home:
        raise SuiteError("FLOW_HOME is not set; the hs cells are read from $FLOW_HOME/" + str(HS_LEF))
    lef, tlef = Path(home) / HS_LEF, Path(home) / HS_TLEF
    for path in (lef, tlef):
        if not path.is_file():
            raise SuiteError(f"hs LEF {path} not found (FLOW_HOME={home})")
    return lef, tlef


def _size(line, what, path):
    match = re.fullmatch(r"\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*", line)
    if match:
        try:
            width, height = Decimal(match.group(1)), Decimal(match.group(2))
        except InvalidOperation:
            width = height = None
        if width is not None and width.is_finite() and height.is_finite() and width > 0 and height > 0:
            return width, height
    raise SuiteError(f"{path}: {what} has a garbled SIZE: {line.strip()!r}")


def read_sites(path):
    """SITE name -> (width, height) of a technology LEF."""
    path = Path(path)
    sites, current = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "SITE" and len(words) == 2 and current is None:
            current = words[1]
        elif current and words[0] == "SIZE":
            sites[current] = _size(line, f"SITE {current}", path)
        elif current and words[:2] == ["END", current]:
            current = None
    return sites


def read_macros(path, names):
    """MACRO name -> (width, site name) for the wanted names; the others are skipped."""
    path = Path(path)
    wanted = set(names)
    found, current = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if current is None:
            if words[0] == "MACRO" and len(words) == 2 and words[1] in wanted:
                current = words[1]
                found[current] = {}
        elif words[:2] == ["END", current]:
            current = None
        elif words[0] == "SIZE" and "size" not in found[current]:
            found[current]["size"] = _size(line, f"MACRO {current}", path)
        elif words[0] == "SITE" and "site" not in found[current]:
            if len(words) != 3 or words[2] != ";":
                raise SuiteError(f"{path}: MACRO {current} has a garbled SITE: {line.strip()!r}")
            found[current]["site"] = words[1]
    result = {}
    for name in names:
        if name not in found:
            raise SuiteError(f"kit cell {name} is not in {path}")
        if "size" not in found[name]:
            raise SuiteError(f"{path}: MACRO {name} has no SIZE")
        if "site" not in found[name]:
            raise SuiteError(f"{path}: MACRO {name} names no SITE")
        result[name] = (found[name]["size"][0], found[name]["site"])
    return result


def kit_cells(names, lef, tlef):
    """The kit's cells with their widths in whole sites; a width off a whole site stops the run."""
    sites = read_sites(tlef)
    cells = {}
    for name, (width, site) in read_macros(lef, sorted(set(names))).items():
        if site not in sites:
            raise SuiteError(f"{lef}: MACRO {name} is on SITE {site}, which {tlef} does not define")
        site_width = sites[site][0]
        count, rest = divmod(width, site_width)
        if rest != 0:
            raise SuiteError(f"{lef}: MACRO {name} is {width} um wide, not a whole number of "
                             f"{site_width} um sites ({width / site_width:.4f})")
        cells[name] = KitCell(name, width, site, site_width, int(count))
    return cells


@dataclass
class Outcome:
    name: str
    kit: str
    nets: int
    routed: int
    misses: list
    sites: int
    transistors: int
    cpu: float
    hs_sites: int = 0
    drc: str = NOT_RUN
    lvs: str = NOT_RUN
    empty: int = 0

    @property
    def missed(self):
        return bool(self.misses)

    @property
    def clean(self):
        return not self.missed and self.drc == "pass" and self.lvs == "pass"

    def shortfalls(self):
        """What keeps the cell from the aim, empty when it meets it."""
        result = []
        if self.missed:
            result.append("missed " + miss_text(self.misses))
        else:
            for check, status in (("DRC", self.drc), ("LVS", self.lvs)):
                if status != "pass":
                    result.append(f"{check} {status}")
        if self.sites > self.hs_sites:
            result.append(f"{self.sites} sites against {self.hs_sites} for the hs cell")
        if self.empty:
            result.append(f"{self.empty} empty site{'s' if self.empty > 1 else ''} in the recipe")
        return result


def miss_text(misses):
    return "; ".join(f"{net} ({why})" for net, why in misses) if misses else "none"


def view_paths(build, name):
    build = Path(build)
    return [build / "gds" / f"{name}.gds", build / "lef" / f"{name}.lef", build / "cdl" / f"{name}.cdl"]


def route_one(name, kit, cells_dir, build, rules_path=None):
    """One worker: draws and routes one cell, writes its views if it routed; touches only its own files."""
    from . import rules as rule_table
    for path in view_paths(build, name):
        path.unlink(missing_ok=True)
    rules = rule_table.load(rules_path) if rules_path else rule_table.load()
    start = time.process_time()
    try:
        layout = flow.generate(name, rules, cells_dir)
        result = layout.info["router"]
    except flow.RouteMiss as miss:
        layout, result = miss.layout, miss.result
    cpu = time.process_time() - start
    if result is None:
        raise SuiteError(f"{name}: no router run (not a logic cell)")
    routed = sum(1 for net in result.nets if net in result.routes and not result.missed(net))
    if not result.misses:
        flow.write_views(layout, rules, build, cells_dir, with_mag=False)
    placement = layout.info["placement"]
    return Outcome(name, kit, len(result.nets), routed, [tuple(m) for m in result.misses], placement.sites,
                   len(layout.info["schematic"].devices), round(cpu, 3), empty=len(empty_sites(placement)))


def empty_sites(placement):
    """Gate columns of the recipe with no finger in either row."""
    used = {finger.gate for island in placement.islands for finger in island.fingers}
    return [gate for gate in range(1, placement.sites) if gate not in used]


def route_all(entries, cells_dir, build, rules_path=None, jobs=None):
    jobs = jobs or len(os.sched_getaffinity(0)) or 1
    outcomes = {}
    # a fresh worker for each cell, so that process_time holds that cell alone
    with workers(min(jobs, len(entries))) as pool:
        futures = {e.name: pool.submit(route_one, e.name, e.kit, str(cells_dir), str(build), rules_path)
                   for e in entries}
        for name, future in futures.items():
            try:
                outcomes[name] = future.result()
            except Exception as error:
                raise SuiteError(f"{name}: {error}") from None
    return [outcomes[e.name] for e in entries]


def config_text(cells, build, cells_dir, root=ROOT, name=NAME):
    def rel(path):
        return flow.project_path(path, root)

    names = ", ".join(f'"{name}"' for name in list(cells) + [TAP])
    return "\n".join([
        'kind = "cells"',
        'kit = "sky130"',
        f'name = "{name}"',
        "",
        "[library]",
        f"cells = [{names}]",
        f'layout = "{rel(Path(build) / "gds")}/{{cell}}.gds"',
        f'schematic = "{rel(cells_dir)}/{{cell}}.spice"',
        f'lef = ["{rel(Path(build) / "lef")}/{{cell}}.lef", "{rel(Path(build) / "lef")}/rs_site.lef"]',
        f'tap = "{TAP}"',
        "",
        "[[cell]]",
        f'name = "{TAP}"',
        f'schematic = "{rel(root / "cells")}/{TAP}.spice"',
        "",
    ])


def verdict(output, code):
    """signoff's verdict word from its last line, and what is wrong with the run (None when it may stand)."""
    lines = [line for line in output.splitlines() if line.strip()]
    word = None
    if lines and lines[-1].startswith("SIGNOFF "):
        word = lines[-1].split()[1].rstrip(":")
    if word is None:
        return None, f"signoff printed no verdict (exit {code})"
    if word in ("FAIL", "ERROR"):
        return word, f"signoff ended {word} (exit {code})"
    if code != 0:
        return word, f"signoff exited {code} after SIGNOFF {word}"
    if word not in ("PASS", "OPEN", "PARTIAL"):
        return word, f"signoff ended with an unknown verdict {word}"
    return word, None


def run_signoff(command, timeout, cwd=ROOT):
    """(output, exit code, problem or None); a time-out ends the whole process group and is a failure."""
    try:
        process = subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, start_new_session=True)
    except OSError as error:
        return "", None, f"signoff did not start: {error}"
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        output, _ = process.communicate()
        return output, None, f"signoff timed out after {timeout:g} s"
    except BaseException:
        try:
            os.killpg(process.pid, signal.SIGTERM)
        except ProcessLookupError:
            pass
        process.wait()
        raise
    return output, process.returncode, verdict(output, process.returncode)[1]


def read_report(path, cells):
    """{cell: {"drc": status, "lvs": status}} and the problems: a missing report, check or item."""
    path = Path(path)
    statuses = {cell: {"drc": "no report", "lvs": "no report"} for cell in cells}
    if not path.is_file():
        return statuses, [f"{path} not found"]
    try:
        checks = json.loads(path.read_text())["checks"]
        if not isinstance(checks, dict):
            raise TypeError("checks is not a table")
    except (ValueError, KeyError, TypeError) as error:
        return statuses, [f"{path}: unreadable ({error})"]
    problems = []
    for check in CHECKS:
        if check not in checks:
            problems.append(f"{path}: no check {check}")
            if check in ("drc", "lvs"):
                for cell in cells:
                    statuses[cell][check] = "no check"
            continue
        if check == "abutment":
            continue  # judged over rows of all cells at once, with no item for a cell
        items = checks[check].get("items", []) if isinstance(checks[check], dict) else []
        for cell in cells:
            own = [item for item in items if isinstance(item, dict)
                   and (item.get("name") == cell or str(item.get("name", "")).startswith(cell + "/"))]
            wanted = own if check == "lef" else [item for item in own if item.get("name") == cell]
            if not wanted:
                problems.append(f"{path}: check {check} has no item for {cell}")
                if check in statuses[cell]:
                    statuses[cell][check] = "no item"
                continue
            if check in statuses[cell]:
                failed = [item for item in own if item.get("status") != "pass"]
                if failed:
                    status = str(failed[0].get("status", "no status"))
                    statuses[cell][check] = status + (" (open)" if failed[0].get("pending") else "")
                else:
                    statuses[cell][check] = "pass"
    return statuses, problems


def read_pending(path):
    """KEY -> (reason, line number); a line that is not blank needs a key and a reason."""
    path = Path(path)
    if not path.is_file():
        raise SuiteError(f"{path} not found")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        key = parts[0]
        reason = parts[1].strip() if len(parts) > 1 else ""
        if not reason or ":" not in key or "" in key.split(":"):
            raise SuiteError(f"{path} line {number}: not a row with a key and a reason: {line.strip()!r}")
        if key in rows:
            raise SuiteError(f"{path} line {number}: {key} stands already on line {rows[key][1]}")
        rows[key] = (reason, number)
    return rows


def _unsaid(outcome, reason):
    """What the reason of a cell's row leaves out of what keeps the cell from the aim."""
    left = [net for net, _ in outcome.misses if not re.search(rf"(?<![\w]){re.escape(net)}(?![\w])", reason)]
    result = [f"the missed net {net}" for net in left]
    if not outcome.missed:
        for check, status in (("DRC", outcome.drc), ("LVS", outcome.lvs)):
            if status != "pass" and check.lower() not in reason.lower():
                result.append(f"its {check} failure")
    if outcome.sites > outcome.hs_sites and "site" not in reason.lower():
        result.append("its sites over the hs cell's")
    if outcome.empty and "empty site" not in reason.lower():
        result.append("its empty sites")
    return result


def reconcile(outcomes, rows, pending="signoff/pending"):
    """The cases that fail the run: a cell off the aim with no row, a row that says too little, a stale row."""
    problems = []
    names = {o.name for o in outcomes}
    for outcome in outcomes:
        key = PLAN + outcome.name
        short = outcome.shortfalls()
        if short and key not in rows:
            problems.append(f"{outcome.name} misses the aim ({', '.join(short)}) and {pending} has no row {key}")
        elif short:
            unsaid = _unsaid(outcome, rows[key][0])
            if unsaid:
                problems.append(f"{pending} line {rows[key][1]}: the row {key} does not give "
                                f"{', '.join(unsaid)}")
        elif key in rows:
            problems.append(f"{pending} line {rows[key][1]}: stale row {key}: {outcome.name} meets the aim")
    for key, (_, number) in rows.items():
        if key.startswith(PLAN) and key[len(PLAN):] not in names:
            problems.append(f"{pending} line {number}: stale row {key}: no such suite cell")
    return problems


def _cell(text):
    return str(text).replace("|", "\\|")


def table(outcomes):
    head = ["cell", "nets", "nets routed", "miss list", "sites", "empty sites", "hs sites", "DRC", "LVS",
            "router CPU s"]
    lines = ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"]
    for o in outcomes:
        row = [o.name, o.nets, o.routed, miss_text(o.misses), o.sites, o.empty, f"{o.hs_sites} ({o.kit})",
               o.drc, o.lvs, f"{o.cpu:.1f}"]
        lines.append("| " + " | ".join(_cell(v) for v in row) + " |")
    return "\n".join(lines)


def largest(outcomes):
    """The cell with the most transistors; among equals the one with more sites, then the first listed."""
    return max(outcomes, key=lambda o: (o.transistors, o.sites))


def summary(outcomes):
    clean = [o for o in outcomes if o.clean]
    big = largest(outcomes)
    return [f"{len(clean)} of {len(outcomes)} suite cells routed clean; their total sites "
            f"{sum(o.sites for o in clean)} against {sum(o.hs_sites for o in clean)} for the same hs cells",
            f"router time of the largest suite cell ({big.name}, {big.transistors} transistors): "
            f"{big.cpu:.1f} CPU s"]


@dataclass
class Options:
    build: Path
    cells_dir: Path = SUITE_DIR
    rules_path: str = None
    jobs: int = None
    timeout: float = TIMEOUT
    pending: Path = PENDING
    signoff: list = field(default_factory=lambda: ["signoff"])
    log: object = None


def run(options):
    log = options.log or (lambda text: print(text, flush=True))
    cells_dir = Path(options.cells_dir)
    build = Path(options.build) / "suite"
    entries = read_suite(cells_dir / "suite.toml", cells_dir)
    rows = read_pending(options.pending)
    lef_path, tlef_path = kit_paths()
    kits = kit_cells([e.kit for e in entries], lef_path, tlef_path)

    from . import rules as rule_table
    from .views import lef
    rules = rule_table.load(options.rules_path) if options.rules_path else rule_table.load()
    for kit in kits.values():
        if abs(float(kit.site_width) - rules.site.width) > 1e-9:
            raise SuiteError(f"the hs site {kit.site} is {kit.site_width} um wide and {rules.site.name} "
                             f"{rules.site.width:g} um, so their site counts do not compare")

    if build.exists():
        shutil.rmtree(build)
    start = time.time()
    jobs = options.jobs or len(os.sched_getaffinity(0)) or 1
    log(f"routing {len(entries)} suite cells on {min(jobs, len(entries))} workers")
    lef.write(lef.site(rules), build / "lef" / "rs_site.lef")
    flow.write_views(flow.generate(TAP, rules), rules, build, with_mag=False)
    outcomes = route_all(entries, cells_dir, build, options.rules_path, jobs)
    for outcome in outcomes:
        outcome.hs_sites = kits[outcome.kit].sites
    routed = [o.name for o in outcomes if not o.missed]
    log(f"routed {len(routed)} of {len(outcomes)} cells in {time.time() - start:.1f} s")

    config = build / f"{NAME}.toml"
    config.write_text(config_text(routed, build, cells_dir))
    out = Path(options.build) / "signoff" / NAME
    report = out / "report.json"
    report.unlink(missing_ok=True)
    command = list(options.signoff) + ["run", flow.project_path(config), "--out", flow.project_path(out),
                                       "--only", ",".join(CHECKS)]
    log(" ".join(command))
    output, code, problem = run_signoff(command, options.timeout)
    log(output.rstrip())
    problems = [problem] if problem else []

    statuses, report_problems = read_report(report, routed)
    problems += report_problems
    for outcome in outcomes:
        if not outcome.missed:
            outcome.drc, outcome.lvs = statuses[outcome.name]["drc"], statuses[outcome.name]["lvs"]
    problems += reconcile(outcomes, rows, os.path.relpath(options.pending, ROOT))

    text = "\n".join([table(outcomes), ""] + summary(outcomes))
    (build / "table.md").write_text(text + "\n")
    log("")
    log(text)
    if problems:
        log("")
        for line in problems:
            log(f"rift suite: {line}")
        return 1
    return 0
