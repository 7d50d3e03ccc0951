#------------------------------------------------------------------------------
# test_characterise.py Index, edge and measurement of the characteriser
#------------------------------------------------------------------------------

import numpy as np
import pytest

import benchlib
import characterise
import configuration
from characterise import CharacteriseError

RAMP = ([0.0, 1.0], [0.0, 1.0])
MARKS = [0.2, 0.5, 0.8]


#------------------------------------------------------------------------------
# Table index
#------------------------------------------------------------------------------

def test_twelve_points_pass():
    characterise.check_index(np.array([1, 2, 3.0]), np.array([1, 2, 3, 4.0]), "case")


@pytest.mark.parametrize("slews, loads", [(13, 1), (1, 13), (4, 4)])
def test_more_than_twelve_points_fail(slews, loads):
    with pytest.raises(CharacteriseError, match="more than 12"):
        characterise.check_index(np.arange(1.0, slews + 1), np.arange(1.0, loads + 1), "case")


@pytest.mark.parametrize("slews", [[1.0, 1.0, 2.0], [2.0, 1.0], [0.0, 1.0], [1.0, np.nan]])
def test_index_that_does_not_rise_fails(slews):
    with pytest.raises(CharacteriseError, match="rise and be positive"):
        characterise.check_index(np.array(slews), np.array([1.0, 2.0]), "case")


def test_index_file(tmp_path):
    path = tmp_path / "index.toml"
    path.write_text("[cell.corner]\nslew_ns = [0.1, 0.2]\nload_ff = [10, 20]\n")
    slews, loads = characterise.read_index("cell", "corner", path)
    assert slews.tolist() == pytest.approx([0.1e-9, 0.2e-9])
    assert loads.tolist() == pytest.approx([10e-15, 20e-15])
    with pytest.raises(CharacteriseError, match="no index for cell at other"):
        characterise.read_index("cell", "other", path)
    path.write_text("[cell.corner\nslew_ns = [")
    with pytest.raises(CharacteriseError, match="index.toml"):
        characterise.read_index("cell", "corner", path)


def test_committed_index_is_within_bound():
    entries = characterise.tomllib.loads(characterise.INDEX_FILE.read_text())
    for cell, corners in entries.items():
        for corner in corners:
            characterise.read_index(cell, corner)


#------------------------------------------------------------------------------
# Input edge
#------------------------------------------------------------------------------

def test_ramp_edge_by_hand():
    # 60 ps between 20% and 80% of a straight ramp is a 100 ps ramp centred on 50%.
    times, shares = characterise.edge(RAMP, MARKS, 60e-12, rising=True)
    assert times.tolist() == pytest.approx([-50e-12, 50e-12])
    assert shares.tolist() == [0.0, 1.0]


def test_falling_edge_is_the_rising_one_turned_over():
    waveform = ([0.0, 0.1, 1.0], [0.0, 0.5, 1.0])
    times, shares = characterise.edge(waveform, [0.3, 0.6, 0.9], 1e-9, rising=False)
    assert shares.tolist() == [1.0, 0.5, 0.0]
    # The falling threshold 0.6 is crossed where the rising shape is at 0.4.
    crossed = np.interp(-0.6, -shares, times)
    assert crossed == pytest.approx(0.0, abs=1e-18)
    lower, upper = (np.interp(-mark, -shares, times) for mark in (0.3, 0.9))
    assert abs(upper - lower) == pytest.approx(1e-9)


def test_pwl_starts_at_the_initial_level():
    text = characterise.pwl(np.array([-1e-9, 1e-9]), np.array([1.0, 0.0]), 2e-9, 0.5, 1.0)
    assert text.split()[:2] == ["0", "1"]
    assert text.split()[-2:] == ["3e-09", "0.5"]


#------------------------------------------------------------------------------
# Measurement
#------------------------------------------------------------------------------

LIMITS = {"input": 0.8, "output": 0.45, "slew_lower": 0.4, "slew_upper": 0.5}
SOURCES = ["VPWR", "ACLKP"]


def ramp_rows(start, delay, vdd=1.8, charge=10e-15):
    """Input falling through 0.8 V at start, output rising through 0.45 VDD delay later."""
    times = np.linspace(0, 20e-9, 20001)
    vin = np.interp(times, [start - 1e-9, start + 1e-9], [1.2, 0.4])
    out_start, out_end = 0.3 * vdd, 0.6 * vdd
    cross = start + delay
    rise_time = 2e-9
    vout = np.interp(times, [cross - rise_time / 2, cross + rise_time / 2], [out_start, out_end])
    pulse = np.where((times > start) & (times < start + 1e-9), -charge / 1e-9, 0.0)
    rows = np.column_stack([times, vin, vout, np.zeros_like(times), np.zeros_like(times), pulse - 1e-6])
    return rows


def test_measure_by_hand():
    point = characterise.Point("rise", 1e-9, 10e-15, 5e-9, 20e-9)
    result = characterise.measure_point(point, ramp_rows(5e-9, 1e-9), SOURCES, LIMITS, 1.8)
    assert result["delay"] == pytest.approx(1e-9, rel=1e-3)
    # own swing 0.54 V: 0.4 to 0.5 of it is 54 mV of a 0.54 V per 2 ns ramp
    assert result["slew"] == pytest.approx(0.2e-9, rel=1e-3)
    # on the supply: 0.18 V of the same ramp
    assert result["slew_supply"] == pytest.approx(0.6667e-9, rel=1e-3)
    assert result["energy"]["ACLKP"] == pytest.approx(1.8 * 10e-15, rel=1e-3)
    assert result["energy"]["VPWR"] == 0


def test_input_off_its_place_fails():
    point = characterise.Point("rise", 1e-9, 10e-15, 5.02e-9, 20e-9)
    with pytest.raises(CharacteriseError, match="crosses its threshold"):
        characterise.measure_point(point, ramp_rows(5e-9, 1e-9), SOURCES, LIMITS, 1.8)


def test_output_that_never_crosses_fails():
    rows = ramp_rows(5e-9, 1e-9)
    rows[:, 2] = 0.3 * 1.8
    point = characterise.Point("rise", 1e-9, 10e-15, 5e-9, 20e-9)
    with pytest.raises(CharacteriseError, match="never rises"):
        characterise.measure_point(point, rows, SOURCES, LIMITS, 1.8)


def test_missing_run_fails(tmp_path):
    with pytest.raises(benchlib.BenchError, match="no data file"):
        characterise.read_run(tmp_path / "point0.txt", SOURCES, 1e-9)


@pytest.mark.parametrize("text, message", [
    ("0 1 2 3 4\n", "expected 6 columns"),
    ("0 1 2 3 4 nan\n", "not a finite number"),
    ("0 1 2 3 4 x\n", "not a number"),
    ("", "holds no data"),
])
def test_garbled_run_fails(tmp_path, text, message):
    path = tmp_path / "point0.txt"
    path.write_text(text)
    with pytest.raises(benchlib.BenchError, match=message):
        characterise.read_run(path, SOURCES)


def test_run_that_stops_short_fails(tmp_path):
    path = tmp_path / "point0.txt"
    path.write_text("".join(f"{index * 1e-10} 0 0 0 0 0\n" for index in range(20)))
    with pytest.raises(CharacteriseError, match="ends at"):
        characterise.read_run(path, SOURCES, 1e-8)


#------------------------------------------------------------------------------
# Operating points
#------------------------------------------------------------------------------

LEVELS = configuration.Levels(0.66, 0.97)


@pytest.mark.parametrize("low_y, high_y", [(0.97, 0.66), (1.2, 0.3)])
def test_states_beyond_levels_pass(low_y, high_y):
    characterise.check_states({"low": {"y": low_y}, "high": {"y": high_y}}, LEVELS)


@pytest.mark.parametrize("low_y, high_y, message", [(0.969, 0.3, "below the stated high"),
                                                    (1.2, 0.661, "above the stated low")])
def test_states_just_inside_levels_fail(low_y, high_y, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.check_states({"low": {"y": low_y}, "high": {"y": high_y}}, LEVELS)


def test_operating_point_needs_one_row():
    with pytest.raises(CharacteriseError, match="gave 2 rows"):
        characterise.measure_state(np.zeros((2, 6)), SOURCES, 1.8)


def test_leakage_sign():
    # ngspice gives a delivering source negative current.
    state = characterise.measure_state(np.array([[0, 0.6, 1.1, 0, 0, -1e-6]]), SOURCES, 1.8)
    assert state["power"]["ACLKP"] == pytest.approx(1.8e-6)
    assert state["y"] == pytest.approx(1.1)
