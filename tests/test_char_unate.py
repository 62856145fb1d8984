import itertools
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

import rift.char as char
from rift import flow
from rift.char import deck, logic, measure, plan, tables
from rift.char.measure import Edge
from rift.views import datasheet, liberty

CASES = Path(__file__).parent / "cases"
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
TT = deck.Corner("tt", "tt", 1.8, 25.0)
NS = 1e-9

# rise and fall delay of X in ns from each input under each side state, before bent() adds its share
DELAYS = {("A", "!B"): (0.100, 0.200), ("A", "B"): (0.300, 0.400),
          ("B", "!A"): (0.150, 0.250), ("B", "A"): (0.350, 0.450)}
ENERGY = {"!B": 10e-15, "B": 20e-15, "!A": 30e-15, "A": 40e-15}
BEND = 0.5


def bent(state, row, column):
    """Side states at 0 are slower by BEND at every other point, so the slower state changes from point to point."""
    return BEND if state.startswith("!") and (row + column) % 2 else 0.0


def fake_edges(job):
    state = logic.when(job.side)
    rise_delay, fall_delay = DELAYS[job.related, state]
    tree = logic.parse(job.function)
    follows = logic.value(tree, job.side | {job.related: 1}) == 1
    found = {}
    for point in job.points:
        row, column = int(point.name[1]), int(point.name[3])
        extra = bent(state, row, column)
        rise = Edge((rise_delay + extra) * NS, 2 * (rise_delay + extra) * NS, ENERGY[state], 4e-15 if follows else -4e-15,
                    follows)
        fall = Edge((fall_delay + extra) * NS, 2 * (fall_delay + extra) * NS, ENERGY[state] / 10,
                    -4e-15 if follows else 4e-15, not follows)
        found[point.name] = (rise, fall)
    return found


def xor_info():
    return {"cell": "rs_xor2_1", "kind": "logic", "function": {"X": "A ^ B"}, "ports": PORTS, "inputs": ["A", "B"],
            "outputs": ["X"], "width": 5.06, "height": 3.33, "area": 16.8498,
            "schematic": SimpleNamespace(ports=PORTS, devices=[])}


@pytest.fixture
def fake_runs(monkeypatch):
    monkeypatch.setattr(tables, "edges", fake_edges)
    monkeypatch.setattr(measure, "read_log", lambda path: "")
    monkeypatch.setattr(measure, "leakage", lambda text, source, states: {state: 1e-12 for state in states})


def measured(folder, order=1, leave_out=None):
    info = xor_info()
    jobs = plan.jobs(info["cell"], TT, PORTS, info["function"], folder)
    timing = [job for job in jobs if job.kind == "timing"
              and (job.related, logic.when(job.side)) != leave_out][::order]
    return char.measure_cell(info, TT, timing + [job for job in jobs if job.kind == "leakage"])


def groups(text, cell):
    """(related_pin, timing_sense, when, sdf_cond) of each timing group of a cell, and the internal power whens."""
    body = text[text.index(f"  cell ({cell}) {{"):]
    body = body[:body.index("\n  }\n")]
    found, powers = [], []
    for block in re.findall(r"^      timing \(\) \{\n(.*?)^      \}", body, re.M | re.S):
        header = block[:block.index("cell_rise")]
        keys = dict(re.findall(r"^\s+(\w+) : \"?([^\";]*)\"?;", header, re.M))
        found.append((keys["related_pin"], keys["timing_sense"], keys.get("when"), keys.get("sdf_cond")))
    for block in re.findall(r"^      internal_power \(\) \{\n(.*?)^      \}", body, re.M | re.S):
        keys = dict(re.findall(r"^        (related_pin|when) : \"([^\"]*)\";", block, re.M))
        powers.append((keys["related_pin"], keys.get("when")))
    return found, powers


def test_each_input_of_the_xor_has_a_group_for_each_side_state(tmp_path, fake_runs):
    result = measured(tmp_path)
    text = liberty.library("rift_tt", {"process": "tt", "vdd": 1.8, "temp": 25.0}, [result])
    found, powers = groups(text, "rs_xor2_1")
    assert sorted(found) == [("A", "negative_unate", "B", "B"), ("A", "positive_unate", "!B", "!B"),
                             ("B", "negative_unate", "A", "A"), ("B", "positive_unate", "!A", "!A")]
    assert sorted(powers) == [("A", "!B"), ("A", "B"), ("B", "!A"), ("B", "A")]
    assert "non_unate" not in text


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_committed_library_splits_the_xor_arcs(corner):
    text = (Path(__file__).parent.parent / "lib" / f"rift_{corner}.lib").read_text()
    found, powers = groups(text, "rs_xor2_1")
    assert sorted(found) == [("A", "negative_unate", "B", "B"), ("A", "positive_unate", "!B", "!B"),
                             ("B", "negative_unate", "A", "A"), ("B", "positive_unate", "!A", "!A")]
    assert sorted(powers) == [("A", "!B"), ("A", "B"), ("B", "!A"), ("B", "A")]
    assert groups(text, "rs_inv_1") == ([("A", "negative_unate", None, None)], [("A", None)])


def test_inverter_keeps_one_group_with_no_condition():
    result = tables.load(CASES / "char_result_tt.json")
    text = liberty.library("rift_tt", {"process": "tt", "vdd": 1.8, "temp": 25.0}, [result])
    found, powers = groups(text, "rs_inv_1")
    assert found == [("A", "negative_unate", None, None)]
    assert powers == [("A", None)]
    assert "when : \"A\";\n      value" in text and text.count("when :") == len(result["leakage"])


def test_each_group_takes_its_own_state_at_every_point(tmp_path, fake_runs):
    result = measured(tmp_path)
    for arc in result["arcs"]:
        rise_delay, fall_delay = DELAYS[arc["related"], arc["when"]]
        for row, column in itertools.product(range(len(plan.SLEWS)), range(len(plan.LOADS))):
            extra = bent(arc["when"], row, column)
            assert arc["cell_rise"][row][column] == (rise_delay + extra) * NS
            assert arc["cell_fall"][row][column] == (fall_delay + extra) * NS
            assert arc["fall_transition"][row][column] == 2 * (fall_delay + extra) * NS
            assert arc["fall_power"][row][column] == ENERGY[arc["when"]] / 10
            assert arc["rise_power"][row][column] == ENERGY[arc["when"]] - plan.LOADS[column] * 1e-12 * 1.8 ** 2


def test_pin_capacitance_still_takes_every_state(tmp_path, fake_runs):
    result = measured(tmp_path)
    for pin in ("A", "B"):
        assert result["pins"][pin] == {"rise_capacitance": 4e-15 / 1.8, "fall_capacitance": 4e-15 / 1.8}


def test_result_does_not_depend_on_the_order_of_the_runs(tmp_path, fake_runs):
    assert measured(tmp_path / "forward") == measured(tmp_path / "backward", order=-1)


@pytest.mark.parametrize("related, state", [("A", "!B"), ("A", "B"), ("B", "A")])
def test_missing_side_state_fails_naming_the_arc_and_state(tmp_path, fake_runs, related, state):
    with pytest.raises(measure.MeasureError, match=rf"arc {related} to X when {state}: side state {state} is missing"):
        measured(tmp_path, leave_out=(related, state))


def test_missing_side_state_fails_the_build(tmp_path, fake_runs, monkeypatch):
    info = xor_info()
    planned = plan.jobs(info["cell"], TT, PORTS, info["function"], tmp_path / "char")
    jobs = [job for job in planned if (job.related, logic.when(job.side)) != ("A", "B")]
    monkeypatch.setattr(plan, "jobs", lambda *arguments: jobs)
    monkeypatch.setattr(deck, "prepare", lambda job, netlist: None)
    monkeypatch.setattr(deck, "run", lambda job: 0.0)
    results, failures = char.characterise({"rs_xor2_1": info}, [TT], {"rs_xor2_1": None}, tmp_path, 1, lambda text: None)
    assert results == {"tt": {}}
    assert failures == ["rs_xor2_1 at tt: arc A to X when B: side state B is missing from the results"]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} not found on PATH"
    return path


def test_specify_paths_take_their_own_group_delays(tmp_path, fake_runs):
    result = measured(tmp_path / "char")
    info = xor_info()
    assert flow.write_models({"rs_xor2_1": info}, {"tt": {"rs_xor2_1": result}}, tmp_path, lambda text: None) == []
    model = tmp_path / "verilog" / "rs_xor2_1.v"
    specify = [line.strip() for line in model.read_text().splitlines() if line.strip().startswith("if (")]
    assert specify == ["if (!B) (A +=> X) = (0.100, 0.200);", "if (B) (A -=> X) = (0.300, 0.400);",
                       "if (!A) (B +=> X) = (0.150, 0.250);", "if (A) (B -=> X) = (0.350, 0.450);"]

    image = tmp_path / "xor.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-gspecify", "-o", str(image), "-s", "xor_specify_tb",
                               str(CASES / "xor_specify_tb.v"), str(model)], capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    assert compiled.stdout + compiled.stderr == ""
    ran = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    delays = {tuple(words[:3]): float(words[3]) for words in (line.split() for line in ran.stdout.splitlines())
              if len(words) == 4 and words[0] in ("A", "B")}
    assert delays == {("A", "!B", "rise"): 0.100, ("A", "!B", "fall"): 0.200,
                      ("A", "B", "rise"): 0.300, ("A", "B", "fall"): 0.400,
                      ("B", "!A", "rise"): 0.150, ("B", "!A", "fall"): 0.250,
                      ("B", "A", "rise"): 0.350, ("B", "A", "fall"): 0.450}
    assert "xor_specify_tb: PASS" in ran.stdout


def test_earlier_result_with_merged_arcs_writes_no_model(tmp_path, fake_runs):
    result = measured(tmp_path / "char")
    merged = [dict(arc, sense="non_unate") for arc in result["arcs"][::2]]
    for arc in merged:
        del arc["when"]
    tables.save(dict(result, corner="ss", arcs=merged), char.result_path(tmp_path, "ss", "rs_xor2_1"))
    failures = flow.write_models({"rs_xor2_1": xor_info()}, {"tt": {"rs_xor2_1": result}}, tmp_path, lambda text: None)
    assert failures == ["rs_xor2_1: the ss results hold other arcs than the tt ones, so no Verilog model or datasheet; "
                        "characterise every corner again"]
    assert not (tmp_path / "verilog").exists()


def test_datasheet_lists_each_group_with_its_condition(tmp_path, fake_runs):
    result = measured(tmp_path)
    text = datasheet.page("rs_xor2_1", xor_info()["schematic"], {"tt": result}, ((1, 1), (2, 2)), (2, 2))
    for (related, state), (rise, fall) in DELAYS.items():
        assert f"| X rise delay from {related} | when {state}, slew 120 ps, load 5.50 fF | ps | {rise * 1000:.0f} |" in text
        assert f"| X fall delay from {related} | when {state}, slew 120 ps, load 5.50 fF | ps | {fall * 1000:.0f} |" in text
        assert (f"when {state} the rise delay of X from {related} is {datasheet.figure(rise / fall)} times its fall "
                f"delay. The specify block of the Verilog model carries these two delays under the same condition.") in text
