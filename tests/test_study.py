import json

import numpy as np
import pytest

from figures import close
from rift import study
from rift.char.measure import MeasureError, Waves
from rift.study_report import StudyError

CASES = study.ROOT / "tests" / "cases" / "study"
VDD = 1.8
STEP = 1e-12


def test_unknown_topology_is_refused_with_the_known_ones():
    with pytest.raises(StudyError, match=r"unknown topology cmos13 \(known: cmos12, tg8, dpl10\)"):
        study.parse_topologies("cmos12,cmos13")
    with pytest.raises(StudyError, match="no topology named"):
        study.parse_topologies(" , ")
    with pytest.raises(StudyError, match="named twice"):
        study.parse_topologies("tg8,tg8")
    assert study.parse_topologies("dpl10, cmos12") == ["dpl10", "cmos12"]


def test_template_left_unfilled_fails():
    with pytest.raises(StudyError, match="leaves @WP@ unfilled"):
        study.fill("w=@WN@ @WP@", {"WN": 1})


# ratio

def sweep_points(differences, first=1.0):
    return [{"wp_um": round(first + 0.01 * k, 2), "rise_ps": 60.0 + difference, "fall_ps": 60.0}
            for k, difference in enumerate(differences)]


@pytest.mark.parametrize("order", [1, -1])
def test_ratio_is_the_closest_point_in_either_order(order):
    points = sweep_points([3.0, 1.0, -0.4, -2.0])
    chosen = study.pick(points[::order], 0.42)
    assert chosen["wp_um"] == close(1.02, abs=1e-9)
    assert chosen["ratio"] == close(1.02 / 0.42, rel=1e-9)
    assert [point["chosen"] for point in chosen["points"]] == [False, False, True, False]


@pytest.mark.parametrize("order", [1, -1])
def test_equal_differences_take_the_narrower_pfet(order):
    chosen = study.pick(sweep_points([3.0, 0.5, -0.5, -2.0])[::order], 0.42)
    assert chosen["wp_um"] == close(1.01, abs=1e-9)


def test_closest_at_the_end_of_the_sweep_is_not_a_ratio():
    with pytest.raises(StudyError, match="the end of the sweep"):
        study.pick(sweep_points([3.0, 2.0, 1.0, 0.5]), 0.42)
    with pytest.raises(StudyError, match="the end of the sweep"):
        study.pick(sweep_points([0.5, 1.0, 2.0, 3.0]), 0.42)
    assert study.pick(sweep_points([3.0, 2.0, 0.5, 0.6]), 0.42)["wp_um"] == close(1.02, abs=1e-9)
    with pytest.raises(StudyError, match="cannot bracket"):
        study.pick(sweep_points([1.0, -1.0]), 0.42)


def test_sweep_lines_are_read_and_counted():
    text = "noise\nsweep 1.05 6.5E-11 6.2E-11\nsweep 1.06 6.4E-11 6.3E-11\n"
    points = study.read_sweep(text, "log", 2)
    assert points[1]["rise_ps"] == close(64.0, rel=1e-9)
    assert points[1]["fall_ps"] == close(63.0, rel=1e-9)
    with pytest.raises(StudyError, match="2 sweep points, expected 3"):
        study.read_sweep(text, "log", 3)
    with pytest.raises(StudyError, match="line 1: cannot read"):
        study.read_sweep("sweep 1.05 6.5E-11 failed\n", "log", 1)
    with pytest.raises(StudyError, match="not positive"):
        study.read_sweep("sweep 1.05 6.5E-11 -1E-12\n", "log", 1)


# sizing

def test_cmos12_stacks_fold_into_parallel_stacks(rules):
    text, sizes = study.size(study.SOURCES / "xor_cmos12.spice", "xs_cmos12", 0.42, 1.23, rules)
    by_name = {entry["device"]: entry for entry in sizes}
    assert (by_name["XP1"]["fingers"], by_name["XP1"]["finger_um"], by_name["XP1"]["stack"]) == (2, 0.615, False)
    assert (by_name["XP5"]["fingers"], by_name["XP5"]["finger_um"], by_name["XP5"]["stack"]) == (3, 0.82, True)
    assert (by_name["XN9"]["fingers"], by_name["XN9"]["finger_um"], by_name["XN9"]["stack"]) == (2, 0.42, True)
    assert "XP5_2 P1_2 BN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15" in text
    assert "XP6_2 X A P1_2 VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15" in text
    assert "XN1 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in text
    assert len(sizes) == 12


def test_finger_under_the_band_fails(rules):
    study.size(study.SOURCES / "xor_tg8.spice", "xs_tg8", 0.42, 1.23, rules)
    with pytest.raises(StudyError, match=r"XN1 of 0.415 um folds into 1 fingers of 0.415 um, outside 0.42"):
        study.size(study.SOURCES / "xor_tg8.spice", "xs_tg8", 0.415, 1.23, rules)


def test_stack_of_three_and_unknown_width_fail(rules):
    with pytest.raises(StudyError, match="inside a stack of three"):
        study.size(CASES / "stack3.spice", "xs_stack3", 0.42, 1.23, rules)
    with pytest.raises(StudyError, match="has w=0.5, not one of wn, wp, wn2, wp2"):
        study.size(CASES / "plain_width.spice", "xs_plain", 0.42, 1.23, rules)
    with pytest.raises(StudyError, match="the subcircuit is xs_stack3, expected xs_other"):
        study.size(CASES / "stack3.spice", "xs_other", 0.42, 1.23, rules)
    with pytest.raises(StudyError, match="device line is not drain, gate, source, body, model and sizes"):
        study.size(CASES / "garbled_device.spice", "xs_garbled", 0.42, 1.23, rules)


def test_output_driver(tmp_path, rules):
    found = {}
    for name, entry in study.TOPOLOGIES.items():
        text, _ = study.size(study.SOURCES / f"{entry.source}.spice", entry.cell, 0.42, 1.23, rules)
        (tmp_path / f"{name}.spice").write_text(text)
        found[name] = study.output_driver(*study.channels(tmp_path / f"{name}.spice"))
    assert found == {"cmos12": "supply", "tg8": "input A", "dpl10": "supply"}
    assert study.output_driver([("X", "A"), ("X", "BN"), ("BN", "B")], ["A", "B", "X"]) == "input A and B"
    with pytest.raises(StudyError, match="reaches no supply and no input"):
        study.output_driver([("X", "N1")], ["A", "X"])
    (tmp_path / "none.spice").write_text(".subckt none A X\nR1 A X 10\n.ends\n")
    with pytest.raises(StudyError, match="no transistor"):
        study.channels(tmp_path / "none.spice")


def library_winner(rules):
    text, _ = study.size(study.SOURCES / "xor_dpl10.spice", "xl_dpl10", 0.42, 1.23, rules, study.LIBRARY)
    return text.replace("xl_dpl10", "rs_xor2_1")


def test_library_cell_is_the_winner_as_sized(rules):
    assert study.library_match(library_winner(rules), study.ROOT / "cells" / "rs_xor2_1.spice", rules) == []


@pytest.mark.parametrize("old, new, difference", [
    ("XN6 I B A VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15\n", "", "XN6 is missing"),
    ("XN6 I B A VNB", "XN6 I A B VNB", "XN6 is I A B VNB 0.625 0.15, the winner's I B A VNB 0.625 0.15"),
    ("XP7 I A BN VPB sky130_fd_pr__pfet_01v8 w=0.965", "XP7 I A BN VPB sky130_fd_pr__pfet_01v8 w=0.96",
     "XP7 is I A BN VPB 0.96 0.15, the winner's I A BN VPB 0.965 0.15"),
])
def test_library_cell_check_names_each_difference(tmp_path, rules, old, new, difference):
    text = (study.ROOT / "cells" / "rs_xor2_1.spice").read_text()
    assert old in text
    (tmp_path / "rs_xor2_1.spice").write_text(text.replace(old, new))
    assert study.library_match(library_winner(rules), tmp_path / "rs_xor2_1.spice", rules) == [difference]


def test_library_cell_is_not_the_dissertation_winner(rules):
    text, _ = study.size(study.SOURCES / "xor_dpl10.spice", "xs_dpl10", 0.42, 1.23, rules)
    differences = study.library_match(text.replace("xs_dpl10", "rs_xor2_1"),
                                      study.ROOT / "cells" / "rs_xor2_1.spice", rules)
    assert "XP1_0 is missing" in differences and "XP1 is not in the winner" in differences


def test_library_sizing_gives_one_finger_each(rules):
    found = {}
    for name, entry in study.TOPOLOGIES.items():
        text, sizes = study.size(study.SOURCES / f"{entry.source}.spice", entry.library_cell, 0.42, 1.23, rules,
                                 study.LIBRARY)
        assert text.splitlines()[1].startswith(f".subckt {entry.library_cell} A B ")
        assert all(device["fingers"] == 1 for device in sizes)
        found[name] = {device["device"]: device["w_um"] for device in sizes}
    inverters = {"XN1": 0.65, "XP1": 1.0, "XN2": 0.65, "XP2": 1.0}
    assert found["cmos12"] == inverters | {name: 0.965 for name in ("XP5", "XP6", "XP7", "XP8")} | {
        name: 0.625 for name in ("XN9", "XN10", "XN11", "XN12")}
    assert found["tg8"] == inverters | {"XP5": 0.965, "XN6": 0.625, "XP7": 0.965, "XN8": 0.625}
    assert found["dpl10"] == inverters | {"XP5": 0.965, "XN6": 0.625, "XP7": 0.965, "XN8": 0.625, "XP9": 1.0,
                                          "XN10": 0.65}


def test_unknown_sizing_and_library_source_names(rules):
    with pytest.raises(StudyError, match="unknown sizing chip"):
        study.size(study.SOURCES / "xor_tg8.spice", "xs_tg8", 0.42, 1.23, rules, "chip")
    with pytest.raises(StudyError, match="the subcircuit is xs_tg8, expected xs_dpl10"):
        study.size(study.SOURCES / "xor_tg8.spice", "xl_dpl10", 0.42, 1.23, rules, study.LIBRARY)


# restoring mark

@pytest.mark.parametrize("high, mark", [(0.91, "no"), (0.89, "yes")])
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_restoring_from_the_swing_at_either_corner(corner, high, mark):
    vdd = {"tt": 1.8, "ss": 1.6}
    levels = {"tt": (0.0, 1.8), "ss": (0.0, 1.6)}
    levels[corner] = (0.0, high * vdd[corner])
    assert study.restoring(levels, vdd) == mark


@pytest.mark.parametrize("low, mark", [(0.09, "no"), (0.11, "yes")])
def test_restoring_from_the_low_level(low, mark):
    assert study.restoring({"tt": (low * 1.8, 1.8), "ss": (0.0, 1.6)}, {"tt": 1.8, "ss": 1.6}) == mark


@pytest.mark.parametrize("levels, message", [
    ({"tt": (0.0, 1.8)}, "no output levels at ss"),
    ({"tt": (0.0, 1.8), "ss": None}, "no output levels at ss"),
    ({"tt": (0.0, None), "ss": (0.0, 1.6)}, "no output levels at tt"),
    ({"tt": (0.0, float("nan")), "ss": (0.0, 1.6)}, "are not numbers"),
])
def test_restoring_without_a_swing_figure_fails(levels, message):
    with pytest.raises(StudyError, match=message):
        study.restoring(levels, {"tt": 1.8, "ss": 1.6})


# drc of the study cells

def drc_report(tmp_path, items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"drc": {"status": "pass", "items": items}}}))
    return path


def test_drc_failures_name_each_unclean_cell(tmp_path):
    path = drc_report(tmp_path, [{"name": "xs_tg8", "status": "pass", "text": "no violation"},
                                 {"name": "xl_tg8", "status": "fail", "text": "li.3: 1 error"},
                                 {"name": "rs_tap_1", "status": "pass", "text": "no violation"}])
    assert study.drc_failures(path, ["xs_tg8"]) == {}
    assert study.drc_failures(path, ["xs_tg8", "xl_tg8"]) == {"xl_tg8": "fail: li.3: 1 error"}


@pytest.mark.parametrize("content, message", [
    (None, "not found"),
    ("{not json", "no drc items"),
    (json.dumps({"checks": {"lvs": {}}}), "no drc items"),
    (json.dumps({"checks": {"drc": {"items": "none"}}}), "no drc items"),
    (json.dumps({"checks": {"drc": {"items": [{"name": "xs_tg8", "status": "pass"}]}}}),
     "the drc check has no item for xl_tg8"),
])
def test_drc_report_missing_or_garbled_fails(tmp_path, content, message):
    path = tmp_path / "report.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(StudyError, match=message):
        study.drc_failures(path, ["xs_tg8", "xl_tg8"])


def test_kit_area(tmp_path):
    lef = tmp_path / "kit.lef"
    lef.write_text("MACRO kit_xor2_10\n  SIZE 9.0 BY 2.72 ;\nEND kit_xor2_10\n"
                   "MACRO kit_xor2_1\n  CLASS CORE ;\n  SIZE 3.220 BY 2.720 ;\nEND kit_xor2_1\n"
                   "MACRO kit_bad_1\n  SIZE 3.2 2.72 ;\nEND kit_bad_1\n")
    assert study.kit_area(lef, "kit_xor2_1") == close(8.7584, rel=1e-9)
    with pytest.raises(StudyError, match="no MACRO kit_nand2_1"):
        study.kit_area(lef, "kit_nand2_1")
    with pytest.raises(StudyError, match="MACRO kit_bad_1 has no SIZE"):
        study.kit_area(lef, "kit_bad_1")
    with pytest.raises(StudyError, match="cannot read the kit's LEF"):
        study.kit_area(tmp_path / "missing.lef", "kit_xor2_1")


# figures from waveforms

def ramp_wave(time, level, changes, ramp):
    """A signal at level[0] that moves to each new level with a linear ramp centred on its time."""
    points_t, points_v = [0.0], [level]
    for at, value in changes:
        points_t += [at - ramp / 2, at + ramp / 2]
        points_v += [points_v[-1], value]
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def synthetic(rise_delay=30e-12, fall_delay=50e-12, high=VDD, pulse=2e-4, leak_xor=None, leak_in=None,
              wrong_edge=None):
    time = np.round(np.arange(0.0, study.STOP + STEP / 2, STEP), 15)
    changes = {"a": [], "b": [], "out": []}
    for number, (at, pin, input_rising, output_rising) in enumerate(study.EDGES):
        middle = at + 10e-12
        changes[pin].append((middle, VDD if input_rising else 0.0))
        rising = output_rising if number != wrong_edge else not output_rising
        crossing = middle + (rise_delay if output_rising else fall_delay)
        changes["out"].append((crossing, high if rising else 0.0))
    columns = {"v(a)": ramp_wave(time, 0.0, changes["a"], 20e-12),
               "v(b)": ramp_wave(time, 0.0, changes["b"], 20e-12),
               "v(out)": ramp_wave(time, 0.0, changes["out"], 40e-12)}

    # standing current of each state, and a 40 ps triangle of current at each rising output
    leak_xor = leak_xor or {"00": 1e-9, "01": 2e-9, "10": 3e-9, "11": 4e-9}
    leak_in = leak_in or {"00": 5e-10, "01": 6e-10, "10": 7e-10, "11": 8e-10}
    state_of = np.array([state for state in (next(s for t, s in reversed(study.STATES) if t <= moment)
                                             for moment in time)])
    xor = np.array([leak_xor[state] for state in state_of]) / VDD
    inputs = np.array([leak_in[state] for state in state_of]) / VDD
    for (crossing, value) in changes["out"]:
        if value > 0:
            xor += np.interp(time, [crossing - 20e-12, crossing, crossing + 20e-12], [0.0, pulse, 0.0])
    columns["i(vddxor)"] = -xor
    columns["i(vddi)"] = -inputs
    return Waves("synthetic", time, columns), leak_xor, leak_in


@pytest.fixture(scope="module")
def plain():
    return synthetic()


def test_delays_and_transition_by_hand(plain):
    waves, leak_xor, leak_in = plain
    found = study.figures(waves, VDD, leak_xor, leak_in)
    assert found["delays"] == [close(30e-12 if rises else 50e-12, abs=0.01e-12) for _, _, _, rises in study.EDGES]
    assert found["delay_worst"] == close(50e-12, abs=0.01e-12)
    assert found["delay_mean"] == close(40e-12, abs=0.01e-12)
    assert found["transition_worst"] == close(24e-12, abs=0.01e-12)
    assert found["swings"] == [True, True, True]
    assert (found["high"], found["low"]) == (close(VDD, abs=1e-9), close(0.0, abs=1e-9))


@pytest.mark.parametrize("rise, fall", [(30e-12, 52e-12), (52e-12, 30e-12)])
def test_worst_delay_in_either_sense(rise, fall):
    waves, leak_xor, leak_in = synthetic(rise_delay=rise, fall_delay=fall)
    assert study.figures(waves, VDD, leak_xor, leak_in)["delay_worst"] == close(52e-12, abs=0.01e-12)


def test_energy_is_the_charge_of_four_rises_less_leakage(plain):
    waves, leak_xor, leak_in = plain
    found = study.figures(waves, VDD, leak_xor, leak_in)
    # four triangles of 2e-4 A peak over 40 ps, each 4e-15 C, drawn at VDD
    assert found["energy"] == close(4 * VDD * 4e-15, rel=1e-6)
    assert found["leakage"] == leak_xor


def test_leakage_just_off_moves_the_energy():
    # microwatts of standing current, so that 1 % of it is seen beside the switching charge
    leak_xor = {"00": 1e-6, "01": 2e-6, "10": 3e-6, "11": 4e-6}
    leak_in = {"00": 5e-7, "01": 6e-7, "10": 7e-7, "11": 8e-7}
    waves, _, _ = synthetic(leak_xor=leak_xor, leak_in=leak_in)
    assert study.figures(waves, VDD, leak_xor, leak_in)["energy"] == close(4 * VDD * 4e-15, rel=1e-6)
    higher = {state: watts * 1.01 for state, watts in leak_in.items()}
    standing = sum(leak_in[state] * (end - max(start, study.ENERGY_FROM))
                   for (start, state), end in zip(study.STATES, [t for t, _ in study.STATES[1:]] + [study.STOP]))
    found = study.figures(waves, VDD, leak_xor, higher)
    assert found["energy"] == close(4 * VDD * 4e-15 - 0.01 * standing, rel=1e-6)
    assert found["energy"] != close(4 * VDD * 4e-15, rel=1e-3)


def test_output_moving_the_wrong_way_fails():
    waves, leak_xor, leak_in = synthetic(wrong_edge=3)
    with pytest.raises(MeasureError, match="does not"):
        study.figures(waves, VDD, leak_xor, leak_in)


@pytest.mark.parametrize("high, reached, transition", [
    (0.91 * VDD, [True, True, True], True),
    (0.89 * VDD, [False, True, True], True),
    (0.79 * VDD, [False, False, True], False)])
def test_swing_just_inside_and_outside(high, reached, transition):
    waves, leak_xor, leak_in = synthetic(high=high)
    found = study.figures(waves, VDD, leak_xor, leak_in)
    assert found["swings"] == reached
    assert (found["transition_worst"] is not None) == transition
    assert found["high"] == close(high, abs=1e-9)


def test_missing_or_repeated_leakage_fails(tmp_path):
    job = study.job("xs_tg8", study.corner_values("tt")[0], tmp_path)
    text = "".join(f"leak_xor_{state} = 1e-9\nleak_in_{state} = 1e-9\n" for state in ("00", "01", "10"))
    job.log.write_text(text)
    with pytest.raises(MeasureError, match="0 values of leak_xor_11, expected 1"):
        study.measure_job(job, VDD)
    job.log.write_text(text + "leak_xor_11 = 1e-9\nleak_in_11 = 1e-9\nleak_in_11 = 2e-9\n")
    with pytest.raises(MeasureError, match="2 values of leak_in_11"):
        study.measure_job(job, VDD)
    job.log.write_text(text + "leak_xor_11 = 1e-9\nleak_in_11 = 1e-9\n")
    with pytest.raises(MeasureError, match="cannot read waveform"):
        study.measure_job(job, VDD)


def test_command_line_refuses_an_unknown_topology_before_touching_the_build(tmp_path, capsys):
    from rift import cli
    (tmp_path / "study").mkdir()
    (tmp_path / "study" / "xor_study.csv").write_text("kept\n")
    assert cli.main(["--build", str(tmp_path), "xor-study", "--topologies", "cmos13"]) == 2
    assert "unknown topology cmos13 (known: cmos12, tg8, dpl10)" in capsys.readouterr().err
    assert (tmp_path / "study" / "xor_study.csv").read_text() == "kept\n"
