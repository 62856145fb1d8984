import ast
import hashlib
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from rift import flow

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "rift"
PROJECT = ("rift", "cells", "tech", "signoff", "benches")
POLLS = 600
POLL_SECONDS = 0.05


# import graph

def module_name(path):
    parts = list(path.relative_to(ROOT).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(path, source=None):
    """Every rift module that path imports, at the top or inside a function."""
    name = module_name(path)
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    source = path.read_text() if source is None else source
    for node in ast.walk(ast.parse(source, str(path))):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names if alias.name.split(".")[0] == "rift"}
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = package.split(".")
                base = base[:len(base) - node.level + 1]
                base = ".".join(base + ([node.module] if node.module else []))
            else:
                base = node.module or ""
            if base.split(".")[0] != "rift":
                continue
            for alias in node.names:
                candidate = f"{base}.{alias.name}"
                found.add(candidate if module_path(candidate) else base)
    return found


def module_path(name):
    path = ROOT.joinpath(*name.split("."))
    for candidate in (path.with_suffix(".py"), path / "__init__.py"):
        if candidate.is_file():
            return candidate
    return None


def unit(name):
    """rift.char.deck belongs to rift.char: packages and modules under rift/ are the units of the graph."""
    return ".".join(name.split(".")[:2])


def graph(exact=False):
    """Unit (or, exact, module) to those it imports."""
    edges = {}
    for path in sorted(PACKAGE.rglob("*.py")):
        name = module_name(path) if exact else unit(module_name(path))
        needed = {target if exact else unit(target) for target in imports(path)}
        edges.setdefault(name, set()).update(needed - {name, "rift"})
    return edges


def cycle(edges):
    """One circle of the graph as a list of modules, or None."""
    state = {}

    def visit(node, trail):
        state[node] = "open"
        for target in sorted(edges.get(node, ())):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail + [target])
                if found:
                    return found
        state[node] = "done"
        return None

    for node in sorted(edges):
        if node not in state:
            found = visit(node, [node])
            if found:
                return found
    return None


def test_only_the_command_line_imports_it():
    importers = sorted(name for name, needed in graph(exact=True).items() if "rift.cli" in needed)
    assert importers == []


def test_import_graph_has_no_circle():
    assert cycle(graph()) is None


def test_flow_and_characterisation_stand_apart():
    edges = graph()
    assert "rift.flow" in edges["rift.cli"]
    assert {"rift.flow", "rift.cli"} & edges["rift.char"] == set()
    assert "rift.flow" in edges["rift.study"] and "rift.flow" in edges["rift.suite"]


@pytest.mark.parametrize("where, source, expected", [
    ("probe.py", "from . import cli\n", {"rift.cli"}),
    ("probe.py", "def later():\n    from .cli import LIBRARY\n", {"rift.cli"}),
    ("probe.py", "import rift.cli\n", {"rift.cli"}),
    ("char/probe.py", "from .. import cli\n", {"rift.cli"}),
    ("char/probe.py", "def later():\n    from ..cli import CORNERS\n", {"rift.cli"}),
    ("char/probe.py", "from . import deck\n", {"rift.char.deck"}),
    ("char/probe.py", "import os\nfrom pathlib import Path\n", set()),
])
def test_imports_are_found_at_the_top_and_inside_functions(where, source, expected):
    assert imports(PACKAGE / where, source) == expected


def test_units():
    assert unit("rift.char.deck") == "rift.char" and unit("rift.flow") == "rift.flow" and unit("rift") == "rift"


def test_circle_is_found():
    assert cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert cycle({"a": {"b"}, "b": set(), "c": {"a", "b"}}) is None


# a stand-in project with no build folder

def stand_in(tmp_path):
    project = tmp_path / "project"
    for folder in PROJECT:
        shutil.copytree(ROOT / folder, project / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return project


def rift(project, *arguments, **options):
    env = dict(os.environ, PYTHONPATH=str(project), OMP_NUM_THREADS="1")
    return subprocess.Popen([sys.executable, "-m", "rift.cli", *arguments], cwd=project, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, **options)


def digest(folder):
    return {str(path.relative_to(folder)): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(Path(folder).rglob("*")) if path.is_file()}


def test_build_folder_is_used_for_every_step(tmp_path):
    project = stand_in(tmp_path)
    stale = project / "build" / "gds" / "rs_inv_1.gds"
    stale.parent.mkdir(parents=True)
    stale.write_bytes(b"an older layout, which is no GDS at all\n")
    build = tmp_path / "elsewhere"
    process = rift(project, "--build", str(build), "build", "--corner", "tt", "--cells", "rs_inv_1", "--jobs", "2")
    out, err = process.communicate(timeout=900)
    assert process.returncode == 0, out + err
    assert digest(project / "build") == {"gds/rs_inv_1.gds": hashlib.sha256(stale.read_bytes()).hexdigest()}
    for path in ("gds/rs_inv_1.gds", "extracted/rs_inv_1.spice", "char/tt/rs_inv_1/result.json",
                 "lib/rift_tt.lib", "verilog/rs_inv_1.v", "doc/datasheets/rs_inv_1.md"):
        assert (build / path).is_file(), path
    assert ".subckt rs_inv_1 A VGND VNB VPB VPWR Y" in (build / "extracted" / "rs_inv_1.spice").read_text()
    assert "cell (rs_inv_1)" in (build / "lib" / "rift_tt.lib").read_text()


# interrupts

def children(pid, name):
    """Process ids of the running children of pid whose command is name."""
    found = set()
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue
        command, rest = stat[stat.index("(") + 1:stat.rindex(")")], stat[stat.rindex(")") + 2:].split()
        if command == name and int(rest[1]) == pid and rest[0] != "Z":
            found.add(int(entry.name))
    return found


def alive(pid):
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return False
    return stat[stat.rindex(")") + 2] != "Z"


@pytest.mark.parametrize("number, code", [(signal.SIGINT, 130), (signal.SIGTERM, 143)])
def test_interrupt_stops_the_build_and_keeps_finished_files(tmp_path, number, code):
    project = stand_in(tmp_path)
    build = tmp_path / "build"
    earlier = build / "char" / "ss" / "rs_xor2_1" / "result.json"
    earlier.parent.mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "cases" / "char_result_ss.json", earlier)
    process = rift(project, "--build", str(build), "build", "--corner", "tt", "--cells", "rs_inv_1", "--jobs", "2")

    for _ in range(POLLS):
        started = children(process.pid, "ngspice")
        if started or process.poll() is not None:
            break
        time.sleep(POLL_SECONDS)
    assert started, "no ngspice job started"
    finished = digest(build)
    finished = {path: value for path, value in finished.items() if not path.startswith("char/tt/")}
    process.send_signal(number)

    later = set()
    for _ in range(POLLS):
        later |= children(process.pid, "ngspice") - started
        if process.poll() is not None and not any(alive(pid) for pid in started):
            break
        time.sleep(POLL_SECONDS)
    out, err = process.communicate(timeout=10)
    assert process.returncode == code
    assert not any(alive(pid) for pid in started)
    assert later == set(), "ngspice jobs started after the signal"
    assert err.splitlines() == [f"rift: build interrupted by {signal.Signals(number).name}; "
                                f"every finished file under {build} is kept"]
    kept = digest(build)
    assert {path: kept.get(path) for path in finished} == finished
    assert "lib/rift_tt.lib" not in kept


def test_command_line_names_the_build_folder_of_every_signoff_step(tmp_path):
    assert flow.signoff_options(flow.BUILD) == ["-D", "build=build"]
    assert flow.signoff_options(tmp_path / "b") == ["-D", f"build={tmp_path / 'b'}"]
    assert flow.signoff_options(tmp_path, defines=False) == []
    assert flow.project_path(flow.ROOT / "build" / "study") == "build/study"


# committed views

def test_committed_views_are_the_library_cells_alone():
    pairs = flow.committed_views(flow.BUILD)
    names = sorted(built.name for built, _ in pairs)
    assert "rs_tap_1.v" in names and "rs_site.lef" in names and "rift_ss.lib" in names
    assert all(name.startswith(("rs_", "rift_", "xor_study")) for name in names), names
    assert all(built.is_relative_to(flow.BUILD) and not committed.is_relative_to(flow.BUILD)
               for built, committed in pairs)


def test_views_refuses_a_build_with_a_view_missing_and_copies_nothing(tmp_path, capsys):
    from rift import cli
    before = digest(ROOT / "lef")
    for built, _ in flow.committed_views(tmp_path):
        built.parent.mkdir(parents=True, exist_ok=True)
        built.write_text("built\n")
    (tmp_path / "study" / "xor_study.md").unlink()
    (tmp_path / "lef" / "rt_dff.lef").write_text("a suite cell's LEF\n")
    assert cli.main(["--build", str(tmp_path), "views"]) == 2
    err = capsys.readouterr().err
    assert f"not built: {tmp_path / 'study' / 'xor_study.md'}; run rift xor-study first" in err
    assert digest(ROOT / "lef") == before
