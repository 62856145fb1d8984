from pathlib import Path

import numpy as np
import pytest

from figures import close
from rift.char import measure

CASES = Path(__file__).parent / "cases"
COLUMNS = ["v(a)", "v(y)", "i(vvgnd)", "i(vvnb)", "i(vvpb)", "i(vvpwr)", "i(va)"]
THRESHOLDS = {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}
PROBES = measure.Probes("v(a)", "v(y)", "i(va)", {"i(vvpwr)": 1.8, "i(vvpb)": 1.8})
PS = 1e-12


def wave_file(path, end_level=0.0, times=None, output=(110, 350), supply=1e-3, gate=2e-15):
    """A falling inverter edge on a 1 ps grid: A ramps from 100 to 200 ps, Y falls linearly over output (in ps).

    VPWR delivers supply (in A) from 110 to 210 ps over a standing 1 nA; A takes gate (in F) worth of charge
    during its ramp.
    """
    time = np.arange(0, 601) * PS if times is None else times
    a = np.interp(time, [0, 100 * PS, 200 * PS, 1], [0, 0, 1.8, 1.8])
    begin, end = output
    y = np.interp(time, [0, begin * PS, end * PS, 500 * PS, 1], [1.8, 1.8, 0, end_level, end_level])
    current = np.where((time >= 110 * PS) & (time < 210 * PS), -supply, 0.0) - 1e-9
    charge = np.where((time >= 100 * PS) & (time < 200 * PS), -gate * 1.8 / (100 * PS), 0.0)
    zero = np.zeros_like(time)
    rows = np.column_stack([time, a, y, zero, zero, zero, current, charge])
    lines = ["time " + " ".join(COLUMNS)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# delay from 50 % of A to 50 % of Y, slew over 20 to 80 % of the 240 ps fall, and the charges drawn
EXPECTED = {"delay": (80 * PS, {"abs": 0.01 * PS}), "slew": (144 * PS, {"abs": 0.01 * PS}),
            "energy": (1.8 * 1e-3 * 100 * PS, {"rel": 1e-3}), "input_charge": (2e-15 * 1.8, {"rel": 1e-3})}

# each changes one figure by just past its tolerance and leaves the others
PAST = {"delay": {"output": (110.02, 350.02)}, "slew": {"output": (109.99, 350.01)},
        "energy": {"supply": 1.0015e-3}, "input_charge": {"gate": 2.003e-15}}


def edge_of(path, **changes):
    waves = measure.read_waves(wave_file(path, **changes), COLUMNS)
    return measure.output_edge(waves, PROBES, True, False, 1.8, THRESHOLDS, (0, 600 * PS))


def test_falling_edge_figures(tmp_path):
    edge = edge_of(tmp_path / "fall.txt")
    for name, (expected, tolerance) in EXPECTED.items():
        assert getattr(edge, name) == close(expected, **tolerance), name
    assert edge.input_rising


@pytest.mark.parametrize("changed", PAST)
def test_figure_just_past_its_tolerance_is_told_apart(tmp_path, changed):
    edge = edge_of(tmp_path / "fall.txt", **PAST[changed])
    for name, (expected, tolerance) in EXPECTED.items():
        if name == changed:
            assert getattr(edge, name) != close(expected, **tolerance), name
        else:
            assert getattr(edge, name) == close(expected, **tolerance), name


def test_standing_current_is_not_counted(tmp_path):
    waves = measure.read_waves(wave_file(tmp_path / "fall.txt"), COLUMNS)
    assert measure.charge(waves, "i(vvpwr)", 300 * PS, 600 * PS) == close(0.0, abs=1e-22)


def test_output_just_inside_the_settling_limit_passes(tmp_path):
    waves = measure.read_waves(wave_file(tmp_path / "fall.txt", end_level=0.0099 * 1.8), COLUMNS)
    measure.output_edge(waves, PROBES, True, False, 1.8, THRESHOLDS, (0, 600 * PS))


def test_output_just_past_the_settling_limit_fails(tmp_path):
    waves = measure.read_waves(wave_file(tmp_path / "fall.txt", end_level=0.0101 * 1.8), COLUMNS)
    with pytest.raises(measure.MeasureError, match="window is too short"):
        measure.output_edge(waves, PROBES, True, False, 1.8, THRESHOLDS, (0, 600 * PS))


def test_edge_outside_the_window_fails(tmp_path):
    waves = measure.read_waves(wave_file(tmp_path / "fall.txt"), COLUMNS)
    with pytest.raises(measure.MeasureError, match="does not rise"):
        measure.output_edge(waves, PROBES, True, False, 1.8, THRESHOLDS, (300 * PS, 600 * PS))


def test_wrong_direction_fails(tmp_path):
    waves = measure.read_waves(wave_file(tmp_path / "fall.txt"), COLUMNS)
    with pytest.raises(measure.MeasureError):
        measure.output_edge(waves, PROBES, False, True, 1.8, THRESHOLDS, (0, 600 * PS))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read waveform"):
        measure.read_waves(tmp_path / "absent.txt", COLUMNS)


def test_wrong_columns_fail(tmp_path):
    path = wave_file(tmp_path / "fall.txt")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_waves(path, COLUMNS[::-1])


def test_garbled_line_fails(tmp_path):
    path = wave_file(tmp_path / "fall.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="line 41"):
        measure.read_waves(path, COLUMNS)


def test_short_line_fails(tmp_path):
    path = wave_file(tmp_path / "fall.txt")
    lines = path.read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="line 8"):
        measure.read_waves(path, COLUMNS)


def test_value_that_is_not_a_number_fails(tmp_path):
    path = wave_file(tmp_path / "fall.txt")
    lines = path.read_text().splitlines()
    words = lines[9].split()
    lines[9] = " ".join(words[:2] + ["nan"] + words[3:])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.read_waves(path, COLUMNS)


def test_time_that_does_not_rise_fails(tmp_path):
    times = np.arange(0, 601) * PS
    times[300] = times[299]
    with pytest.raises(measure.MeasureError, match="time does not rise"):
        measure.read_waves(wave_file(tmp_path / "fall.txt", times=times), COLUMNS)


LEAKAGE = {"0": 1.2166361668e-13, "1": 5.0441221200e-10}


def test_leakage_from_a_real_log():
    text = measure.read_log(CASES / "char_leakage_log.txt")
    watts = measure.leakage(text, "char_leakage_log.txt", ["0", "1"])
    for state, expected in LEAKAGE.items():
        assert watts[state] == close(expected, rel=1e-9)


@pytest.mark.parametrize("state, printed", [("0", "1.2166361683e-13"), ("1", "5.0441221261e-10")])
def test_leakage_just_past_its_tolerance_is_told_apart(state, printed):
    text = measure.read_log(CASES / "char_leakage_log.txt").replace(f"{LEAKAGE[state]:.10e}", printed)
    watts = measure.leakage(text, "log", ["0", "1"])
    assert watts[state] != close(LEAKAGE[state], rel=1e-9)
    other = "1" if state == "0" else "0"
    assert watts[other] == close(LEAKAGE[other], rel=1e-9)


def test_leakage_state_missing_fails():
    text = measure.read_log(CASES / "char_leakage_log.txt")
    with pytest.raises(measure.MeasureError, match="no value for leak_2"):
        measure.leakage(text, "char_leakage_log.txt", ["0", "2"])


def test_leakage_printed_twice_fails():
    text = measure.read_log(CASES / "char_leakage_log.txt") + "leak_0 = 1e-13\n"
    with pytest.raises(measure.MeasureError, match="2 times"):
        measure.leakage(text, "log", ["0"])


def test_leakage_into_the_supply_fails():
    with pytest.raises(measure.MeasureError, match="take power in"):
        measure.leakage("leak_0 = -1e-15\n", "log", ["0"])
    assert measure.leakage("leak_0 = 1e-15\n", "log", ["0"]) == {"0": 1e-15}


def test_log_with_an_error_fails(tmp_path):
    path = tmp_path / "deck.log"
    path.write_text((CASES / "char_leakage_log.txt").read_text() + "Error: no such vector leak_1\n")
    with pytest.raises(measure.MeasureError, match="ngspice reported"):
        measure.read_log(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read ngspice log"):
        measure.read_log(tmp_path / "deck.log")
