import contextlib
import io
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rift import cli, flow


def test_unknown_cell_is_named(capsys):
    assert cli.main(["build", "--cells", "rs_inv_1", "nosuch", "--no-char"]) == 2
    assert "no schematic for nosuch" in capsys.readouterr().err


def test_unknown_corner_is_named(capsys):
    assert cli.main(["build", "--corner", "ff", "--no-char"]) == 2
    assert "unknown corner ff" in capsys.readouterr().err


def test_missing_kit_stops_the_run(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    from rift import netlist
    netlist.model_bins.cache_clear()
    try:
        assert cli.main(["cell", "rs_inv_1", "--no-mag"]) == 2
    finally:
        netlist.model_bins.cache_clear()
    assert "PDK_ROOT is not set" in capsys.readouterr().err


# a cell the router cannot finish: the report, the miss list, no views

MISSED = "gen_xnand"
ROOT = Path(__file__).resolve().parent.parent


def views_of(build, name):
    return sorted(str(p.relative_to(build)) for p in Path(build).rglob(f"{name}.*"))


@pytest.fixture(scope="module")
def missed_cell(tmp_path_factory, cases):
    """One `rift cell gen_xnand --show-router` run, with what it printed and the RouteMiss it raised."""
    cells = tmp_path_factory.mktemp("cells")
    for suffix in (".spice", ".py"):
        shutil.copy(cases / f"{MISSED}{suffix}", cells / f"{MISSED}{suffix}")
    build = tmp_path_factory.mktemp("build")
    raised = []
    generate = flow.generate

    def recording(*args, **kwargs):
        try:
            return generate(*args, **kwargs)
        except flow.RouteMiss as miss:
            raised.append(miss)
            raise

    out, err = io.StringIO(), io.StringIO()
    with pytest.MonkeyPatch.context() as patch, contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        patch.setattr(flow, "CELLS", cells)
        patch.setattr(flow, "generate", recording)
        code = cli.main(["--build", str(build), "cell", MISSED, "--show-router", "--no-mag"])
    return {"code": code, "out": out.getvalue(), "err": err.getvalue(), "raised": raised,
            "build": build, "cells": cells}


def miss_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("miss list:")]
    assert len(lines) == 1, text
    return lines[0][len("miss list:"):].strip()


def test_routed_cell_prints_the_report_and_writes_views(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "cell", "rs_inv_1", "--show-router", "--no-mag"]) == 0
    out = capsys.readouterr().out
    assert "routed 4 of 4 nets" in out and "miss list: none" in out
    assert (tmp_path / "gds" / "rs_inv_1.gds").stat().st_size > 0
    assert (tmp_path / "lef" / "rs_inv_1.lef").is_file()


def test_missed_cell_exits_1_and_prints_the_report(missed_cell):
    assert missed_cell["code"] == 1
    out = missed_cell["out"]
    assert out.startswith(f"cell {MISSED}: ")
    result = missed_cell["raised"][0].result
    missed = {net for net, _ in result.misses}
    assert missed and missed <= {"A", "B"}, result.misses
    total = len(result.nets)
    assert f"routed {total - len(missed)} of {total} nets" in out
    assert "wrote" not in out
    assert f"the router missed {len(result.misses)} nets, so no view is written" in missed_cell["err"]


def test_miss_list_names_each_missed_net_once(missed_cell):
    result = missed_cell["raised"][0].result
    names = [item.split(" (", 1)[0] for item in miss_line(missed_cell["out"]).split("; ")]
    assert len(names) == len(set(names))
    assert set(names) == {net for net, _ in result.misses}
    for net, why in result.misses:
        assert f"{net} ({why})" in missed_cell["out"]
        assert missed_cell["err"].count(f"{net} (") == 1, net


def test_every_missed_net_is_listed_once_in_the_result(missed_cell):
    result = missed_cell["raised"][0].result
    nets = [net for net, _ in result.misses]
    assert len(nets) == len(set(nets)), result.misses
    # B routes since the contact heights follow the diffusion, so A alone is missed
    assert nets == ["A"]
    assert all(why for _, why in result.misses)
    # a missed net keeps no route of its own, and every net that is not missed has one
    routed = {net for net in result.nets if net in result.routes and not result.missed(net)}
    assert routed | set(nets) == set(result.nets)


def test_missed_cell_writes_no_view(missed_cell):
    build = missed_cell["build"]
    assert len(missed_cell["raised"]) == 1
    for folder in ("gds", "lef", "cdl", "mag"):
        assert not (build / folder).exists() or not any((build / folder).iterdir()), folder
    assert views_of(build, MISSED) == []


def build_missed(tmp_path, monkeypatch, cells, root=None):
    monkeypatch.setattr(flow, "CELLS", cells)
    if root is not None:
        monkeypatch.setattr(flow, "ROOT", root)
    build = tmp_path / "build"
    code = cli.main(["--rules", str(ROOT / "tech" / "rules.toml"), "--build", str(build),
                     "build", "--cells", MISSED, "--no-char"])
    return code, build


@pytest.fixture
def cell_root(tmp_path, cases):
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    for suffix in (".spice", ".py"):
        shutil.copy(cases / f"{MISSED}{suffix}", root / "cells" / f"{MISSED}{suffix}")
    return root


def test_build_of_a_missed_cell_fails_and_writes_no_view(tmp_path, monkeypatch, capsys, cell_root):
    # build looks for schematics under ROOT/cells, so the case sits in a stand-in root as well as in CELLS
    code, build = build_missed(tmp_path, monkeypatch, cell_root / "cells", cell_root)
    err = capsys.readouterr().err
    assert code == 1
    assert f"rift: {MISSED}: the router missed" in err
    assert "see rift cell NAME --show-router" in err
    assert views_of(build, MISSED) == []


def test_build_finds_cells_through_flow_cells(tmp_path, monkeypatch, capsys, cell_root):
    code, build = build_missed(tmp_path, monkeypatch, cell_root / "cells")
    err = capsys.readouterr().err
    assert views_of(build, MISSED) == []
    assert code == 1, err
    assert f"rift: {MISSED}: the router missed" in err


# the same bytes whatever the hash seed

WRITE = """
import sys
from pathlib import Path
from rift import flow, rules
table = rules.load()
layout = flow.generate(sys.argv[1], table, cells_dir=Path(sys.argv[2]))
flow.write_views(layout, table, Path(sys.argv[3]), cells_dir=Path(sys.argv[2]), with_mag=False)
"""


def test_views_do_not_depend_on_the_hash_seed(tmp_path, cases):
    name = "rt_maj3"
    runs = {}
    for seed in ("1", "2"):
        env = dict(os.environ, PYTHONHASHSEED=seed, PDK_ROOT=os.environ["PDK_ROOT"], PDK=os.environ["PDK"])
        build = tmp_path / f"seed{seed}"
        runs[seed] = (build, subprocess.Popen([sys.executable, "-c", WRITE, name, str(cases / "router"), str(build)],
                                              cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                              text=True))
    for seed, (build, process) in runs.items():
        out, err = process.communicate(timeout=300)
        assert process.returncode == 0, (seed, err)
    first, second = runs["1"][0], runs["2"][0]
    for view in (f"gds/{name}.gds", f"lef/{name}.lef", f"cdl/{name}.cdl"):
        data = (first / view).read_bytes()
        assert data, view
        assert data == (second / view).read_bytes(), view


def test_cell_from_another_folder_is_drawn(tmp_path, capsys):
    source = ROOT / "tests" / "cases" / "router"
    code = cli.main(["--build", str(tmp_path), "cell", "rt_nor3", "--from", str(source), "--show-router", "--no-mag"])
    out = capsys.readouterr().out
    assert code == 0
    assert "routed 6 of 6 nets" in out and "miss list: none" in out
    assert (tmp_path / "gds" / "rt_nor3.gds").is_file()


def test_cell_from_a_folder_without_it_is_named(tmp_path, capsys):
    code = cli.main(["--build", str(tmp_path), "cell", "rt_nor3", "--from", str(tmp_path), "--no-mag"])
    assert code == 2
    assert f"no schematic rt_nor3.spice in {tmp_path}" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()
