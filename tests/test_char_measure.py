from pathlib import Path

import numpy as np
import pytest

from rift.char import measure

CASES = Path(__file__).parent / "cases"
COLUMNS = ["v(a)", "v(y)", "i(vvgnd)", "i(vvnb)", "i(vvpb)", "i(vvpwr)", "i(va)"]
THRESHOLDS = {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}
PROBES = measure.Probes("v(a)", "v(y)", "i(va)", {"i(vvpwr)": 1.8, "i(vvpb)": 1.8})
PS = 1e-12


def wave_file(path, end_level=0.0, times=None):
    """A falling inverter edge on a 1 ps grid: A ramps from 100 to 200 ps, Y falls linearly from 110 to 350 ps.

    VPWR delivers 1 mA from 110 to 210 ps over a standing 1 nA; A takes 2 fF worth of charge during its ramp.
    """
    time = np.arange(0, 601) * PS if times is None else times
    a = np.interp(time, [0, 100 * PS, 200 * PS, 1], [0, 0, 1.8, 1.8])
    y = np.interp(time, [0, 110 * PS, 350 * PS, 500 * PS, 1], [1.8, 1.8, 0, end_level, end_level])
    supply = np.where((time >= 110 * PS) & (time < 210 * PS), -1e-3, 0.0) - 1e-9
    gate = np.where((time >= 100 * PS) & (time < 200 * PS), -2e-15 * 1.8 / (100 * PS), 0.0)
    zero = np.zeros_like(time)
    rows = np.column_stack([time, a, y, zero, zero, zero, supply, gate])
    lines = ["time " + " ".join(COLUMNS)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_falling_edge_figures(tmp_path):
    waves = measure.read_waves(wave_file(tmp_path / "fall.txt"), COLUMNS)
    edge = measure.output_edge(waves, PROBES, True, False, 1.8, THRESHOLDS, (0, 600 * PS))
    assert edge.delay == pytest.approx(80 * PS, abs=0.01 * PS)
    assert edge.slew == pytest.approx(144 * PS, abs=0.01 * PS)
    assert edge.energy == pytest.approx(1.8 * 1e-3 * 100 * PS, rel=0.02)
    assert edge.input_charge == pytest.approx(2e-15 * 1.8, rel=0.02)
    assert edge.input_rising


def test_standing_current_is_not_counted(tmp_path):
    waves = measure.read_waves(wave_file(tmp_path / "fall.txt"), COLUMNS)
    assert measure.charge(waves, "i(vvpwr)", 300 * PS, 600 * PS) == pytest.approx(0, abs=1e-22)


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


def test_leakage_from_a_real_log():
    text = measure.read_log(CASES / "char_leakage_log.txt")
    watts = measure.leakage(text, "char_leakage_log.txt", ["0", "1"])
    assert watts["0"] == pytest.approx(1.2166361668e-13)
    assert watts["1"] == pytest.approx(5.0441221200e-10)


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
