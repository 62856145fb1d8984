import pytest

from figures import close
from rift import study_report as study
from rift.study_report import StudyError

CELLS = {("cmos12", "dissertation"): "xs_cmos12", ("tg8", "dissertation"): "xs_tg8",
         ("dpl10", "dissertation"): "xs_dpl10", ("cmos12", "library"): "xl_cmos12", ("tg8", "library"): "xl_tg8",
         ("dpl10", "library"): "xl_dpl10", ("kit", "kit"): "sky130_fd_sc_hd__xor2_1"}
SWEEP = {"ratio": 2.36, "wn_um": 0.42, "wp_um": 0.99, "corner": "tt",
         "points": [{"wp_um": 0.98, "rise_ps": 20.4, "fall_ps": 19.9},
                    {"wp_um": 0.99, "rise_ps": 20.1, "fall_ps": 20.0},
                    {"wp_um": 1.00, "rise_ps": 19.8, "fall_ps": 20.1}]}
SIZES = {("cmos12", "dissertation"): [
             {"device": "XP5", "kind": "p", "w_um": 2.475, "fingers": 3, "finger_um": 0.825, "stack": True},
             {"device": "XN1", "kind": "n", "w_um": 0.84, "fingers": 1, "finger_um": 0.84, "stack": True}],
         ("cmos12", "library"): [
             {"device": "XP5", "kind": "p", "w_um": 0.965, "fingers": 1, "finger_um": 0.965, "stack": True}]}


def row(topology, corner, sizing="dissertation", **changes):
    sizing = "kit" if topology == "kit" else sizing
    values = {"cell": CELLS[topology, sizing], "topology": topology, "sizing": sizing, "corner": corner,
              "vdd_v": 1.8 if corner == "tt" else 1.6, "transistors": 12, "area_um2": 10.0,
              "output_driver": "supply", "restoring": "no", "delay_worst_ps": 40.0, "delay_mean_ps": 30.0,
              "transition_worst_ps": 25.0, "swing_10_90": "yes", "swing_20_80": "yes", "swing_30_70": "yes",
              "high_v": 1.8 if corner == "tt" else 1.6, "low_v": 0.0, "energy_fj": 3.0,
              "leakage_00_nw": 0.12, "leakage_01_nw": 1.5, "leakage_10_nw": 1.25, "leakage_11_nw": 0.031}
    values.update(changes)
    return values


def both(topology, ss=None, sizing="dissertation", **changes):
    return [row(topology, "tt", sizing, **changes), row(topology, "ss", sizing, **{**changes, **(ss or {})})]


def study_rows():
    """dpl10 wins at the dissertation's sizing and cmos12 at the library sizing."""
    return (both("cmos12", delay_worst_ps=40.0, energy_fj=3.0, area_um2=14.0)
            + both("tg8", delay_worst_ps=30.0, energy_fj=5.0, area_um2=8.0, transistors=8)
            + both("dpl10", delay_worst_ps=50.0, energy_fj=2.0, area_um2=16.0, transistors=10)
            + both("cmos12", delay_worst_ps=30.0, energy_fj=2.0, area_um2=9.0, sizing="library")
            + both("tg8", delay_worst_ps=35.0, energy_fj=4.0, area_um2=7.0, transistors=8, sizing="library")
            + both("dpl10", delay_worst_ps=45.0, energy_fj=2.0, area_um2=9.5, transistors=10, sizing="library")
            + both("kit", delay_worst_ps=20.0, energy_fj=2.0, area_um2=11.26, transistors=10))


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_figures_pick_the_same_winner_in_either_order(order):
    ranking = study.rank(study_rows()[::order], "dissertation")
    assert ranking.winner == "dpl10"
    assert ranking.runners_up == ["cmos12", "tg8"]
    assert ranking.excluded == {}
    assert ranking.products["dpl10"] == close(100.0, rel=1e-9)
    assert ranking.products["tg8"] == close(150.0, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_library_sizing_is_ranked_apart_in_either_order(order):
    ranking = study.rank(study_rows()[::order], "library")
    assert ranking.winner == "cmos12"
    assert ranking.runners_up == ["dpl10", "tg8"]
    assert ranking.products["cmos12"] == close(60.0, rel=1e-9)
    assert ranking.products["dpl10"] == close(90.0, rel=1e-9)
    assert ranking.cells == {"cmos12": "xl_cmos12", "dpl10": "xl_dpl10", "tg8": "xl_tg8",
                             "kit": "sky130_fd_sc_hd__xor2_1"}


def test_unknown_sizing_fails():
    with pytest.raises(StudyError, match="unknown sizing chip"):
        study.rank(study_rows(), "chip")


@pytest.mark.parametrize("order", [1, -1])
def test_equal_products_fall_to_area(order):
    # 20.1 x 3 and 30.15 x 2 differ in the last bit of a float
    rows = (both("cmos12", delay_worst_ps=20.1, energy_fj=3.0, area_um2=14.0)
            + both("tg8", delay_worst_ps=30.15, energy_fj=2.0, area_um2=8.0))
    ranking = study.rank(rows[::order], "dissertation")
    assert (ranking.winner, ranking.runners_up) == ("tg8", ["cmos12"])


@pytest.mark.parametrize("sizing", ["dissertation", "library"])
def test_kit_cell_is_never_ranked(sizing):
    ranking = study.rank(study_rows(), sizing)
    assert "kit" not in ranking.ranked and "kit" not in ranking.excluded
    assert ranking.products["kit"] == close(40.0, rel=1e-9)


def test_exclusions_give_their_reasons():
    rows = (both("cmos12")
            + both("tg8", restoring="yes", ss={"swing_10_90": "no", "high_v": 1.52, "low_v": 0.05})
            + both("dpl10", output_driver="input A"))
    ranking = study.rank(rows, "dissertation")
    assert ranking.winner == "cmos12"
    assert ranking.excluded == {
        "dpl10": "its output is driven from input A through a channel, not from a supply",
        "tg8": "it misses the 10 %/90 % swing at ss (high 1.520 V, low 0.050 V)"}
    assert ranking.marks == {"tg8": study.RESTORING}


@pytest.mark.parametrize("mark, swing", [("yes", "yes"), ("no", "no")])
def test_restoring_mark_that_disagrees_with_the_swing_fails(mark, swing):
    rows = both("cmos12") + both("tg8", restoring=mark, ss={"swing_10_90": swing, "high_v": 1.3})
    with pytest.raises(StudyError, match="topology tg8 at dissertation: restoring is not what its swing"):
        study.rank(rows, "dissertation")


@pytest.mark.parametrize("missed, kept", [("ss", "tt"), ("tt", "ss")])
def test_swing_must_hold_at_both_corners(missed, kept):
    rows = both("cmos12") + [row("tg8", kept, restoring="yes"),
                             row("tg8", missed, swing_10_90="no", high_v=1.58, restoring="yes")]
    ranking = study.rank(rows, "dissertation")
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
     r"line 1: column 10 is delay_mean_ps, where delay_worst_ps belongs"),
    (3, ",40.0,", ",12.3.4,", r"line 3, column delay_worst_ps: delay_worst_ps '12.3.4' is not a number"),
    (2, ",yes,", ",maybe,", r"line 2, column swing_10_90: swing_10_90 is 'maybe', not yes or no"),
    (2, ",40.0,", ",,", r"line 2, column delay_worst_ps: delay_worst_ps is empty"),
    (2, ",25.0,", ",,", r"line 2, column transition_worst_ps: transition_worst_ps is empty"),
    (3, ",ss,", ",ff,", r"line 3, column corner: 'ff' is not one of tt, ss"),
    (2, ",12,", ",0,", r"line 2, column transistors: transistors '0' is not a positive whole number"),
    (5, "xs_tg8,tg8,dissertation,ss", "xs_tg8,tg8,dissertation,tt",
     r"line 5, column cell: xs_tg8 at tt stands already on line 4"),
    (7, "xs_dpl10,dpl10,dissertation,ss", "xs_dpl10,dpl10x,dissertation,ss",
     r"line 7, column topology: xs_dpl10 is dpl10x at dissertation here and dpl10 at dissertation on line 6"),
    (7, "xs_dpl10,dpl10,dissertation,ss", "xs_dpl11,dpl10,dissertation,ss",
     r"line 7, column cell: topology dpl10 at dissertation is xs_dpl10 on line 6, not xs_dpl11"),
    (9, "xl_cmos12,cmos12,library,ss", "xl_cmos12,cmos12,chip,ss",
     r"line 9, column sizing: 'chip' for topology cmos12"),
    (15, ",kit,kit,", ",kit,library,", r"line 15, column sizing: 'library' for topology kit"),
    (9, "xl_cmos12,cmos12,library,ss", "xl_cmos12,cmos12,dissertation,ss",
     r"line 9, column cell: topology cmos12 at dissertation is xs_cmos12 on line 2, not xl_cmos12"),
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
    study.write_csv([r for r in study_rows() if (r["cell"], r["corner"]) != ("xl_tg8", "ss")], path)
    with pytest.raises(StudyError, match=r"line 10, column corner: topology tg8 \(xl_tg8\) has no row at ss"):
        study.read_csv(path)


def test_report_names_the_winner_of_each_sizing_in_either_order():
    rows = study_rows()
    text = study.report(rows, SWEEP, SIZES)
    assert text.splitlines()[0] == "<!-- generated by rift xor-study from doc/xor_study.csv; do not edit -->"
    assert text.splitlines()[1] == "# XOR study"
    dissertation = text.index("## Ranking at the dissertation's sizing")
    library = text.index("## Ranking at the library sizing")
    assert dissertation < library
    assert text.index("The winner is dpl10 (xs_dpl10), with a product of 100.0 ps*fJ at tt.") in range(
        dissertation, library)
    assert text.index("The winner is cmos12 (xl_cmos12), with a product of 60.0 ps*fJ at tt.") > library
    assert "| 0.990 | 20.1 | 20.0 | 0.1 | chosen |" in text
    assert "| library | cmos12 | XP5 | pfet | 0.965 | 1 | 0.965 | yes |" in text
    assert text.count("The kit cell sky130_fd_sc_hd__xor2_1 is shown for comparison and is not ranked.") == 2
    assert study.report(rows[::-1], SWEEP, SIZES) == text
    assert study.report(rows[2:] + rows[:2], SWEEP, SIZES) == text


def test_sweep_must_hold_the_chosen_width():
    with pytest.raises(StudyError, match="chosen pfet width 1.01 um is not one of the sweep points"):
        study.report(study_rows(), {**SWEEP, "wp_um": 1.01}, SIZES)
