import shutil
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

import pytest

from rift import cli, netlist, place, suite
from rift.suite import Outcome, SuiteError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
ROUTER = CASES / "router"
LEF, TLEF = CASES / "suite_hs.lef", CASES / "suite_hs.tlef"


def outcome(name, sites=4, hs_sites=5, misses=(), drc="pass", lvs="pass", transistors=6, cpu=1.0, empty=0):
    misses = list(misses)
    return Outcome(name, f"kit_{name}", 6, 6 - len(misses), misses, sites, transistors, cpu, hs_sites,
                   suite.NOT_RUN if misses else drc, suite.NOT_RUN if misses else lvs, empty)


def test_hs_cell_in_whole_sites():
    cells = suite.kit_cells(["suite_hs__nand3_1", "suite_hs__xor2_1"], LEF, TLEF)
    assert cells["suite_hs__nand3_1"].sites == 5
    assert cells["suite_hs__nand3_1"].width == Decimal("2.4")
    assert cells["suite_hs__nand3_1"].site == "unit"
    assert cells["suite_hs__xor2_1"].sites == 8


def test_a_longer_name_is_not_taken_for_the_cell():
    # suite_hs__nand3_12 follows suite_hs__nand3_1 and is 20 sites wide
    assert suite.kit_cells(["suite_hs__nand3_1"], LEF, TLEF)["suite_hs__nand3_1"].sites == 5


def test_missing_macro_is_named():
    with pytest.raises(SuiteError, match="kit cell suite_hs__nosuch_1 is not in .*suite_hs.lef"):
        suite.kit_cells(["suite_hs__nand3_1", "suite_hs__nosuch_1"], LEF, TLEF)


@pytest.mark.parametrize("name", ["suite_hs__garbled_1", "suite_hs__noby_1"])
def test_garbled_size_is_named(name):
    with pytest.raises(SuiteError, match=f"MACRO {name} has a garbled SIZE"):
        suite.kit_cells([name], LEF, TLEF)


def test_width_just_off_a_whole_site_stops():
    with pytest.raises(SuiteError, match=r"suite_hs__off_1 is 2.405000 um wide, not a whole number"):
        suite.kit_cells(["suite_hs__off_1"], LEF, TLEF)


def test_macro_with_no_size_or_unknown_site():
    with pytest.raises(SuiteError, match="MACRO suite_hs__nosize_1 has no SIZE"):
        suite.kit_cells(["suite_hs__nosize_1"], LEF, TLEF)
    with pytest.raises(SuiteError, match="SITE hd, which .* does not define"):
        suite.kit_cells(["suite_hs__othersite_1"], LEF, TLEF)


def test_flow_home_and_lef_files():
    with pytest.raises(SuiteError, match="FLOW_HOME is not set"):
        suite.kit_paths({})
    with pytest.raises(SuiteError, match="hs LEF /nonexistent/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef not found"):
        suite.kit_paths({"FLOW_HOME": "/nonexistent"})


def test_missing_flow_home_stops_rift_suite(monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert cli.main(["suite"]) == 2
    assert "FLOW_HOME is not set" in capsys.readouterr().err


def test_every_kit_cell_of_the_suite_is_in_the_hs_lef():
    entries = suite.read_suite(ROUTER / "suite.toml")
    cells = suite.kit_cells([e.kit for e in entries], *suite.kit_paths())
    assert cells["sky130_fd_sc_hs__nand3_1"].sites == 5


def test_suite_list_reads():
    entries = suite.read_suite(ROUTER / "suite.toml")
    assert entries[0] == suite.Entry("rt_nand3", "sky130_fd_sc_hs__nand3_1")
    assert len({e.name for e in entries}) == len(entries)


@pytest.mark.parametrize("case, message", [
    ("suite_toml_no_kit.toml", r"\[\[cell\]\] number 2 \(rt_nor3\) has no kit"),
    ("suite_toml_bad_kit.toml", r"\[\[cell\]\] number 2 \(rt_nor3\): kit 3 is not a cell name"),
    ("suite_toml_no_cell.toml", r"\(rt_nosuch\): .*rt_nosuch.spice not found"),
    ("suite_toml_garbled.toml", "suite_toml_garbled.toml: not valid TOML"),
    ("suite_toml_nosuch.toml", "suite list .*suite_toml_nosuch.toml not found"),
])
def test_suite_list_errors_name_the_entry(case, message):
    with pytest.raises(SuiteError, match=message):
        suite.read_suite(CASES / case, ROUTER)


def test_pending_reads_the_project_file():
    rows = suite.read_pending(ROOT / "signoff" / "pending")
    assert "rift:routed" in rows


def test_pending_line_without_reason_is_named():
    with pytest.raises(SuiteError, match=r"suite_pending_garbled.txt line 2: .*'plan:suite:rt_bad'"):
        suite.read_pending(CASES / "suite_pending_garbled.txt")


def test_pending_line_without_key(tmp_path):
    path = tmp_path / "pending"
    path.write_text("rift:routed  a reason of words\njust some words here\n")
    with pytest.raises(SuiteError, match="line 2: not a row"):
        suite.read_pending(path)


@pytest.mark.parametrize("case, line", [("suite_pending_first.txt", 1), ("suite_pending_last.txt", 4)])
def test_pending_reconciliation(case, line):
    rows = suite.read_pending(CASES / case)
    assert rows["plan:suite:rt_bad"][1] == line
    bad = outcome("rt_bad", misses=[("A", "no path"), ("B", "conflict after negotiation")])
    good = outcome("rt_good")
    # a listed failing cell passes
    assert suite.reconcile([good, bad], rows) == []
    # an unlisted failing cell fails
    unlisted = outcome("rt_other", drc="fail")
    problems = suite.reconcile([good, bad, unlisted], rows)
    assert len(problems) == 1 and "rt_other misses the aim (DRC fail)" in problems[0]
    assert "no row plan:suite:rt_other" in problems[0]
    # a row for a cell that meets the aim is stale
    problems = suite.reconcile([good, outcome("rt_bad")], rows)
    assert problems == [f"signoff/pending line {line}: stale row plan:suite:rt_bad: rt_bad meets the aim"]
    # and so is one for a cell that is not in the suite
    problems = suite.reconcile([good], rows)
    assert problems == [f"signoff/pending line {line}: stale row plan:suite:rt_bad: no such suite cell"]


def test_row_must_give_the_miss_list():
    rows = suite.read_pending(CASES / "suite_pending_first.txt")
    bad = outcome("rt_bad", misses=[("A", "no path"), ("BN", "no path")])
    problems = suite.reconcile([bad], rows)
    assert problems == ["signoff/pending line 1: the row plan:suite:rt_bad does not give the missed net BN"]


def test_cells_off_the_aim():
    assert outcome("rt_a").shortfalls() == []
    assert outcome("rt_a", sites=6, hs_sites=5).shortfalls() == ["6 sites against 5 for the hs cell"]
    assert outcome("rt_a", lvs="fail").shortfalls() == ["LVS fail"]
    assert outcome("rt_a", misses=[("A", "no path")]).shortfalls() == ["missed A (no path)"]
    assert outcome("rt_a", empty=1).shortfalls() == ["1 empty site in the recipe"]
    assert outcome("rt_a", empty=2, sites=6).shortfalls() == ["6 sites against 5 for the hs cell",
                                                              "2 empty sites in the recipe"]


def test_row_must_say_the_cell_keeps_an_empty_site(tmp_path):
    path = tmp_path / "pending"
    path.write_text("plan:suite:rt_bad  routes only with a gap between its split columns\n")
    rows = suite.read_pending(path)
    problems = suite.reconcile([outcome("rt_bad", empty=1)], rows)
    assert problems == ["signoff/pending line 1: the row plan:suite:rt_bad does not give its empty sites"]
    path.write_text("plan:suite:rt_bad  routes only with one empty site between its split columns\n")
    assert suite.reconcile([outcome("rt_bad", empty=1)], suite.read_pending(path)) == []
    problems = suite.reconcile([outcome("rt_bad")], suite.read_pending(path))
    assert problems == ["signoff/pending line 1: stale row plan:suite:rt_bad: rt_bad meets the aim"]


@pytest.mark.parametrize("rows, empty", [
    ({"n": "XN1 . XN2", "p": "XP1 . XP2"}, [2]),
    ({"n": "XN1 . XN2", "p": "XP1 XP2 ."}, []),
    ({"n": "XN1 XN2 .", "p": "XP1 XP2 ."}, [3]),
    ({"n": ". XN1 XN2", "p": "XP1 XP2 ."}, []),
], ids=["both rows", "n row only", "trailing", "offset"])
def test_empty_sites_are_columns_with_no_finger_in_either_row(rules, rows, empty):
    schematic = netlist.read(CASES / "gen_buf.spice", rules)
    assert suite.empty_sites(place.place(schematic, {"rows": rows}, rules)) == empty


def test_report_statuses():
    statuses, problems = suite.read_report(CASES / "suite_report.json", ["rt_a", "rt_b"])
    assert problems == []
    assert statuses == {"rt_a": {"drc": "pass", "lvs": "pass"}, "rt_b": {"drc": "fail (open)", "lvs": "pass"}}


def test_report_missing_check():
    statuses, problems = suite.read_report(CASES / "suite_report_no_lvs.json", ["rt_a", "rt_b"])
    assert problems == [f"{CASES / 'suite_report_no_lvs.json'}: no check lvs"]
    assert statuses["rt_a"]["lvs"] == "no check"


def test_report_missing_item():
    statuses, problems = suite.read_report(CASES / "suite_report_no_item.json", ["rt_a", "rt_b"])
    assert problems == [f"{CASES / 'suite_report_no_item.json'}: check drc has no item for rt_b"]
    assert statuses["rt_b"]["drc"] == "no item"
    # rt_b/port_order alone is no lvs item for rt_b
    _, problems = suite.read_report(CASES / "suite_report_port_order_only.json", ["rt_a", "rt_b"])
    assert problems == [f"{CASES / 'suite_report_port_order_only.json'}: check lvs has no item for rt_b"]
    # a routed cell that signoff never saw
    _, problems = suite.read_report(CASES / "suite_report.json", ["rt_a", "rt_c"])
    assert [p.split(": ", 1)[1] for p in problems] == [
        "check drc has no item for rt_c", "check lvs has no item for rt_c", "check lef has no item for rt_c"]


def test_report_missing_file(tmp_path):
    _, problems = suite.read_report(tmp_path / "report.json", ["rt_a"])
    assert problems == [f"{tmp_path / 'report.json'} not found"]


@pytest.mark.parametrize("text, code, word, failed", [
    ("PASS lvs\nSIGNOFF PARTIAL router_suite (not signed off): 4 passed\n", 0, "PARTIAL", False),
    ("SIGNOFF OPEN router_suite: open: lvs\n", 0, "OPEN", False),
    ("FAIL drc\nSIGNOFF FAIL router_suite (not signed off): failed: drc\n", 1, "FAIL", True),
    ("SIGNOFF ERROR: signoff/pending: x needs its reason\n", 2, "ERROR", True),
    ("SIGNOFF PARTIAL router_suite\n", 3, "PARTIAL", True),
    ("Traceback (most recent call last):\n", 1, None, True),
])
def test_verdict(text, code, word, failed):
    found, problem = suite.verdict(text, code)
    assert found == word
    assert (problem is not None) == failed


def test_signoff_time_out_is_a_failure():
    output, code, problem = suite.run_signoff(["sleep", "30"], 0.3)
    assert code is None and problem == "signoff timed out after 0.3 s"


def test_signoff_that_does_not_start_is_a_failure():
    _, code, problem = suite.run_signoff(["/nonexistent/signoff", "run"], 5)
    assert code is None and problem.startswith("signoff did not start")


def test_config_lists_the_routed_cells_and_the_tap():
    text = suite.config_text(["rt_nand3", "rt_nor3"], suite.ROOT / "build" / "suite", ROUTER)
    data = tomllib.loads(text)
    assert data["name"] == "router_suite"
    assert data["library"]["cells"] == ["rt_nand3", "rt_nor3", "rs_tap_1"]
    assert data["library"]["layout"] == "build/suite/gds/{cell}.gds"
    assert data["library"]["schematic"] == "tests/cases/router/{cell}.spice"
    assert data["library"]["lef"] == ["build/suite/lef/{cell}.lef", "build/suite/lef/rs_site.lef"]
    assert data["cell"] == [{"name": "rs_tap_1", "schematic": "cells/rs_tap_1.spice"}]


def test_table_and_totals_with_unequal_values():
    cells = [outcome("rt_a", sites=4, hs_sites=5, cpu=1.25),
             outcome("rt_b", sites=7, hs_sites=8, transistors=12, cpu=3.5),
             outcome("rt_c", sites=10, hs_sites=16, transistors=12, cpu=15.75),
             outcome("rt_d", sites=3, hs_sites=9, drc="fail"),
             outcome("rt_e", sites=7, hs_sites=8, transistors=12, misses=[("A", "no path"), ("B", "no path")])]
    text = suite.table(cells)
    lines = text.splitlines()
    assert lines[0] == ("| cell | nets | nets routed | miss list | sites | empty sites | hs sites | DRC | LVS "
                        "| router CPU s |")
    assert lines[2] == "| rt_a | 6 | 6 | none | 4 | 0 | 5 (kit_rt_a) | pass | pass | 1.2 |"
    assert lines[6] == ("| rt_e | 6 | 4 | A (no path); B (no path) | 7 | 0 | 8 (kit_rt_e) | not run (missed) "
                        "| not run (missed) | 1.0 |")
    assert suite.summary(cells) == [
        "3 of 5 suite cells routed clean; their total sites 21 against 29 for the same hs cells",
        "router time of the largest suite cell (rt_c, 12 transistors): 15.8 CPU s"]


def test_largest_cell_among_equals_is_the_first_listed():
    cells = [outcome("rt_a", transistors=12, sites=7), outcome("rt_b", transistors=12, sites=7)]
    assert suite.largest(cells).name == "rt_a"


def test_worker_writes_only_its_own_cell(tmp_path):
    other = tmp_path / "gds" / "rt_other.gds"
    other.parent.mkdir(parents=True)
    other.write_text("not touched")
    result = suite.route_one("rt_nor3", "sky130_fd_sc_hs__nor3_1", str(ROUTER), str(tmp_path))
    assert result.misses == [] and result.routed == result.nets
    assert result.transistors == 6 and result.sites >= 1 and result.cpu > 0
    written = sorted(str(p.relative_to(tmp_path)) for p in tmp_path.rglob("*") if p.is_file())
    assert written == ["cdl/rt_nor3.cdl", "gds/rt_nor3.gds", "gds/rt_other.gds", "lef/rt_nor3.lef"]
    assert other.read_text() == "not touched"


@pytest.mark.parametrize("order", [1, -1])
def test_largest_cell_is_found_in_either_order(order):
    cells = [outcome("rt_a", transistors=10, sites=9), outcome("rt_b", transistors=12, sites=7),
             outcome("rt_c", transistors=12, sites=8)][::order]
    assert suite.largest(cells).name == "rt_c"


# a whole run with signoff stood in by a script

FAKE_SIGNOFF = '''
import json, sys
from pathlib import Path
arguments = sys.argv[1:]
out = Path(arguments[arguments.index("--out") + 1])
out.mkdir(parents=True, exist_ok=True)
(out / "arguments.txt").write_text(" ".join(arguments))
items = lambda check: [{"name": cell, "status": "pass", "text": "clean"} for cell in ("rs_tap_1", "rt_nand3")]
checks = {"drc": {"status": "pass", "items": items("drc")}, "lvs": {"status": "pass", "items": items("lvs")},
          "abutment": {"status": "pass", "items": []},
          "lef": {"status": "pass", "items": [{"name": "rt_nand3/size", "status": "pass", "text": "ok"}]}}
(out / "report.json").write_text(json.dumps({"name": "router_suite", "verdict": "PASS", "checks": checks}))
print("SIGNOFF PASS")
'''


@pytest.fixture(scope="module")
def stood_in_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("suite")
    cells = folder / "cells"
    cells.mkdir()
    for suffix in (".spice", ".py"):
        shutil.copy(ROUTER / f"rt_nand3{suffix}", cells / f"rt_nand3{suffix}")
    (cells / "suite.toml").write_text('[[cell]]\nname = "rt_nand3"\nkit = "sky130_fd_sc_hs__nand3_1"\n')
    (folder / "pending").write_text("")
    fake = folder / "signoff.py"
    fake.write_text(FAKE_SIGNOFF)
    build = folder / "build"
    lines = []
    options = suite.Options(build=build, cells_dir=cells, jobs=1, pending=folder / "pending",
                            signoff=[sys.executable, str(fake)], log=lines.append)
    return {"code": suite.run(options), "build": build, "log": lines}


def test_run_reads_its_report_from_the_build_folder(stood_in_run):
    build = stood_in_run["build"]
    assert stood_in_run["code"] == 0, stood_in_run["log"]
    arguments = (build / "signoff" / "router_suite" / "arguments.txt").read_text().split()
    assert arguments[arguments.index("--out") + 1] == str(build / "signoff" / "router_suite")
    assert arguments[1] == str(build / "suite" / "router_suite.toml")


def test_run_writes_its_table_above_its_summary(stood_in_run):
    lines = (stood_in_run["build"] / "suite" / "table.md").read_text().splitlines()
    assert lines[0].startswith("| cell | nets |") and lines[1].startswith("|---|")
    assert lines[2].startswith("| rt_nand3 | ") and "| pass | pass |" in lines[2]
    assert lines[3] == ""
    assert lines[4].startswith("1 of 1 suite cells routed clean")
    assert lines[5].startswith("router time of the largest suite cell (rt_nand3")
    assert len(lines) == 6
