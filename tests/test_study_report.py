import pytest

from figures import close
from rift import study_report as study
from rift.study_report import StudyError

CELLS = {"cmos12": "xs_cmos12", "tg8": "xs_tg8", "dpl10": "xs_dpl10", "kit": "sky130_fd_sc_hd__xor2_1"}
SWEEP = {"ratio": 2.36, "wn_um": 0.42, "wp_um": 0.99, "corner": "tt",
         "points": [{"wp_um": 0.98, "rise_ps": 20.4, "fall_ps": 19.9},
                    {"wp_um": 0.99, "rise_ps": 20.1, "fall_ps": 20.0},
                    {"wp_um": 1.00, "rise_ps": 19.8, "fall_ps": 20.1}]}
SIZES = {"cmos12": [{"device": "XP5", "kind": "p", "w_um": 2.475, "fingers": 3, "finger_um": 0.825, "stack": True},
                    {"device": "XN1", "kind": "n", "w_um": 0.84, "fingers": 1, "finger_um": 0.84, "stack": True}]}


def row(topology, corner, **changes):
    values = {"cell": CELLS[topology], "topology": topology, "corner": corner,
              "vdd_v": 1.8 if corner == "tt" else 1.6, "transistors": 12, "area_um2": 10.0,
              "output_driver": "supply", "restoring": "no", "delay_worst_ps": 40.0, "delay_mean_ps": 30.0,
              "transition_worst_ps": 25.0, "swing_10_90": "yes", "swing_20_80": "yes", "swing_30_70": "yes",
              "high_v": 1.8 if corner == "tt" else 1.6, "low_v": 0.0, "energy_fj": 3.0,
              "leakage_00_nw": 0.12, "leakage_01_nw": 1.5, "leakage_10_nw": 1.25, "leakage_11_nw": 0.031}
    values.update(changes)
    return values


def both(topology, ss=None, **changes):
    return [row(topology, "tt", **changes), row(topology, "ss", **{**changes, **(ss or {})})]


def study_rows():
    return (both("cmos12", delay_worst_ps=40.0, energy_fj=3.0, area_um2=14.0)
            + both("tg8", delay_worst_ps=30.0, energy_fj=5.0, area_um2=8.0, transistors=8)
            + both("dpl10", delay_worst_ps=50.0, energy_fj=2.0, area_um2=16.0, transistors=10)
            + both("kit", delay_worst_ps=20.0, energy_fj=2.0, area_um2=11.26, transistors=10))


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_figures_pick_the_same_winner_in_either_order(order):
    ranking = study.rank(study_rows()[::order])
    assert ranking.winner == "dpl10"
    assert ranking.runners_up == ["cmos12", "tg8"]
    assert ranking.excluded == {}
    assert ranking.products["dpl10"] == close(100.0, rel=1e-9)
    assert ranking.products["tg8"] == close(150.0, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_equal_products_fall_to_area(order):
    # 20.1 x 3 and 30.15 x 2 differ in the last bit of a float
    rows = (both("cmos12", delay_worst_ps=20.1, energy_fj=3.0, area_um2=14.0)
            + both("tg8", delay_worst_ps=30.15, energy_fj=2.0, area_um2=8.0))
    ranking = study.rank(rows[::order])
    assert (ranking.winner, ranking.runners_up) == ("tg8", ["cmos12"])


def test_kit_cell_is_never_ranked():
    ranking = study.rank(study_rows())
    assert "kit" not in ranking.ranked and "kit" not in ranking.excluded
    assert ranking.products["kit"] == close(40.0, rel=1e-9)


def test_exclusions_give_their_reasons():
    rows = (both("cmos12")
            + both("tg8", restoring="yes", ss={"swing_10_90": "no", "high_v": 1.52, "low_v": 0.05})
            + both("dpl10", output_driver="input A", restoring="yes"))
    ranking = study.rank(rows)
    assert ranking.winner == "cmos12"
    assert ranking.excluded == {
        "dpl10": "its output is driven from input A through a channel, not from a supply",
        "tg8": "it misses the 10 %/90 % swing at ss (high 1.520 V, low 0.050 V)"}
    assert ranking.marks == {"dpl10": study.RESTORING, "tg8": study.RESTORING}


def test_restoring_is_marked_on_a_ranked_topology_too():
    ranking = study.rank(both("cmos12") + both("tg8", restoring="yes"))
    assert "tg8" in ranking.ranked and ranking.marks == {"tg8": study.RESTORING}


@pytest.mark.parametrize("missed, kept", [("ss", "tt"), ("tt", "ss")])
def test_swing_must_hold_at_both_corners(missed, kept):
    rows = both("cmos12") + [row("tg8", kept), row("tg8", missed, swing_10_90="no", high_v=1.58)]
    ranking = study.rank(rows)
    assert ranking.ranked == ["cmos12"]
    assert ranking.excluded["tg8"].startswith(f"it misses the 10 %/90 % swing at {missed} (high 1.580 V")


def test_round_trip(tmp_path):
    rows = study_rows()
    rows[3].update(swing_10_90="no", swing_20_80="no", transition_worst_ps=None, high_v=1.2345678901234)
    study.write_csv(rows, tmp_path / "xor_study.csv")
    assert (tmp_path / "xor_study.csv").read_text().splitlines()[0] == ",".join(study.COLUMNS)
    back = study.read_csv(tmp_path / "xor_study.csv")
    assert back == rows
    assert back[3]["high_v"] == close(1.2345678901234, rel=1e-15)
    assert back[0]["transistors"] == 12 and isinstance(back[0]["transistors"], int)


def edited(tmp_path, line, old, new):
    path = tmp_path / "xor_study.csv"
    study.write_csv(study_rows(), path)
    lines = path.read_text().splitlines()
    lines[line - 1] = lines[line - 1].replace(old, new, 1)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("line, old, new, message", [
    (1, "area_um2,", "", r"line 1: column area_um2 is missing"),
    (1, "leakage_11_nw", "leakage_11_nw,note", r"line 1: column 'note' is not a study column"),
    (1, "delay_worst_ps,delay_mean_ps", "delay_mean_ps,delay_worst_ps",
     r"line 1: column 9 is delay_mean_ps, where delay_worst_ps belongs"),
    (3, ",40.0,", ",12.3.4,", r"line 3, column delay_worst_ps: delay_worst_ps '12.3.4' is not a number"),
    (2, ",yes,", ",maybe,", r"line 2, column swing_10_90: swing_10_90 is 'maybe', not yes or no"),
    (2, ",40.0,", ",,", r"line 2, column delay_worst_ps: delay_worst_ps is empty"),
    (2, ",25.0,", ",,", r"line 2, column transition_worst_ps: transition_worst_ps is empty"),
    (3, ",ss,", ",ff,", r"line 3, column corner: 'ff' is not one of tt, ss"),
    (2, ",12,", ",0,", r"line 2, column transistors: transistors '0' is not a positive whole number"),
    (5, "xs_tg8,tg8,ss", "xs_tg8,tg8,tt", r"line 5, column cell: xs_tg8 at tt stands already on line 4"),
    (7, "xs_dpl10,dpl10,ss", "xs_dpl10,dpl10x,ss", r"line 7, column topology: xs_dpl10 is dpl10x here and "
     r"dpl10 on line 6"),
    (7, "xs_dpl10,dpl10,ss", "xs_dpl11,dpl10,ss", r"line 7, column cell: topology dpl10 is xs_dpl10 on line 6, "
     r"not xs_dpl11"),
])
def test_garbled_csv_is_named(tmp_path, line, old, new, message):
    path = edited(tmp_path, line, old, new)
    with pytest.raises(StudyError, match=f"xor_study.csv {message}"):
        study.read_csv(path)


def test_missing_csv_is_named(tmp_path):
    with pytest.raises(StudyError, match="study CSV .*nosuch.csv not found"):
        study.read_csv(tmp_path / "nosuch.csv")


def test_missing_ss_row_is_named(tmp_path):
    path = tmp_path / "xor_study.csv"
    study.write_csv([r for r in study_rows() if (r["topology"], r["corner"]) != ("tg8", "ss")], path)
    with pytest.raises(StudyError, match=r"line 4, column corner: topology tg8 \(xs_tg8\) has no row at ss"):
        study.read_csv(path)


def test_report_names_the_winner_in_either_order():
    rows = study_rows()
    text = study.report(rows, SWEEP, SIZES)
    assert text.splitlines()[0] == "<!-- generated by rift xor-study from doc/xor_study.csv; do not edit -->"
    assert text.splitlines()[1] == "# XOR study"
    assert "The winner is dpl10 (xs_dpl10), with a product of 100.0 ps*fJ at tt." in text
    assert "| 0.990 | 20.1 | 20.0 | 0.1 | chosen |" in text
    assert "The kit cell sky130_fd_sc_hd__xor2_1 is shown for comparison and is not ranked." in text
    assert study.report(rows[::-1], SWEEP, SIZES) == text
    assert study.report(rows[2:] + rows[:2], SWEEP, SIZES) == text


def test_sweep_must_hold_the_chosen_width():
    with pytest.raises(StudyError, match="chosen pfet width 1.01 um is not one of the sweep points"):
        study.report(study_rows(), {**SWEEP, "wp_um": 1.01}, SIZES)
