#------------------------------------------------------------------------------
# test_configuration.py Stated swing, corners and header from a config
#------------------------------------------------------------------------------

from pathlib import Path

import pytest

import configuration
from configuration import ConfigurationError

ROOT = Path(__file__).resolve().parents[2]


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


#------------------------------------------------------------------------------
# Reading
#------------------------------------------------------------------------------

def test_included_corners_take_their_lib(tmp_path):
    write(tmp_path, "limits.toml", '[library]\nbias = {ACLKP = "vdd"}\n'
                                   '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
    path = write(tmp_path, "config.toml", 'include = "limits.toml"\n[library]\ncells = ["x"]\n'
                                          '[[corner]]\nname = "tt"\nlib = ["lib/x.lib"]\n')
    config = configuration.read(path, tmp_path)
    assert config["library"] == {"bias": {"ACLKP": "vdd"}, "cells": ["x"]}
    assert configuration.corners(config) == [configuration.Corner("tt", "tt", 1.8, 25.0, ("lib/x.lib",))]


def test_a_value_set_twice_fails(tmp_path):
    write(tmp_path, "limits.toml", "[library]\nstep_ns = 10\n")
    path = write(tmp_path, "config.toml", 'include = "limits.toml"\n[library]\nstep_ns = 20\n')
    with pytest.raises(ConfigurationError, match="library.step_ns is set twice"):
        configuration.read(path, tmp_path)


def test_garbled_configuration_fails(tmp_path):
    path = write(tmp_path, "config.toml", "[library\n")
    with pytest.raises(ConfigurationError, match="config.toml"):
        configuration.read(path, tmp_path)
    with pytest.raises(ConfigurationError, match="missing.toml"):
        configuration.read(tmp_path / "missing.toml", tmp_path)


def test_corner_without_supply_fails():
    with pytest.raises(ConfigurationError, match="lacks vdd"):
        configuration.corners({"corner": [{"name": "tt", "process": "tt", "temp": 25}]})
    with pytest.raises(ConfigurationError, match="no corner"):
        configuration.corners({})


#------------------------------------------------------------------------------
# Stated swing
#------------------------------------------------------------------------------

CONFIG = {"library": {"levels": {"A": ["0.368 * vdd", "0.528 * vdd"], "Y": ["0.6", "vdd - 0.8"]}, "step_ns": 100},
          "cell": [{"name": "other", "levels": {"A": ["0.3 * vdd", "0.6 * vdd"]}}]}


def pair(levels):
    return levels.low, levels.high


def test_levels_at_each_supply():
    assert pair(configuration.levels(CONFIG, "aqs_inv_1", "A", 1.8)) == pytest.approx((0.6624, 0.9504))
    assert pair(configuration.levels(CONFIG, "aqs_inv_1", "A", 1.6)) == pytest.approx((0.5888, 0.8448))
    assert pair(configuration.levels(CONFIG, "aqs_inv_1", "Y", 1.8)) == pytest.approx((0.6, 1.0))


def test_cell_entry_wins_over_the_library():
    assert pair(configuration.levels(CONFIG, "other", "A", 1.0)) == pytest.approx((0.3, 0.6))
    assert configuration.step_ns(CONFIG, "other") == 100


@pytest.mark.parametrize("pair, message", [
    (["0.5 * vdd", "0.5 * vdd"], "is not below"),
    (["0.6 * vdd", "0.5 * vdd"], "is not below"),
    (["0.5 * vdd"], "must be \\[low, high\\]"),
    (["0.5 * vss", "vdd"], "no number or arithmetic"),
    (["__import__('os')", "vdd"], "no number or arithmetic"),
    (["2 ** 3", "vdd"], "no number or arithmetic"),
    (["(0.5", "vdd"], "cannot be evaluated"),
])
def test_bad_levels_fail(pair, message):
    with pytest.raises(ConfigurationError, match=message):
        configuration.levels({"library": {"levels": {"A": pair}}}, "x", "A", 1.8)


def test_missing_levels_and_step_fail():
    with pytest.raises(ConfigurationError, match="no stated levels for B"):
        configuration.levels(CONFIG, "aqs_inv_1", "B", 1.8)
    with pytest.raises(ConfigurationError, match="no positive step_ns"):
        configuration.step_ns({"library": {"step_ns": 0}}, "x")


@pytest.mark.parametrize("points, message", [
    (None, "missing"),
    ([[0, 0], [1]], "missing"),
    ([[0, 0.1], [1, 1]], "from share 0 to share 1"),
    ([[0, 0], [1, 0.9]], "from share 0 to share 1"),
    ([[0, 0], [1, 0.5], [1, 1]], "does not rise at point 2"),
    ([[0, 0], [1, 0.5], [2, 0.5], [3, 1]], "does not rise at point 2"),
])
def test_bad_waveform_fails(points, message):
    with pytest.raises(ConfigurationError, match=message):
        configuration.waveform({"models": {"waveform": points}})


@pytest.mark.parametrize("low, high, expected", [
    (0.368, 0.528, configuration.Thresholds(50.0, 44.8, 40.0, 49.6)),
    (0.3, 0.6, configuration.Thresholds(50.0, 45.0, 36.0, 54.0)),
])
def test_thresholds_by_hand(low, high, expected):
    assert configuration.thresholds(low, high) == expected


#------------------------------------------------------------------------------
# Project files
#------------------------------------------------------------------------------

def test_project_configuration_states_the_swing():
    config = configuration.read(ROOT / "signoff" / "aqs.toml")
    for corner in configuration.corners(config):
        for pin in ("A", "Y"):
            stated = configuration.levels(config, "aqs_inv_1", pin, corner.vdd)
            assert 0 < stated.low < stated.high < corner.vdd
    assert configuration.step_ns(config, "aqs_inv_1") > 0
    configuration.waveform(config)


def test_header_names_the_corner_and_options():
    config = configuration.read(ROOT / "signoff" / "aqs.toml")
    corner = configuration.corner(config, "ss_025C_1v60")
    text = configuration.header(config, corner)
    assert ".option seed=1 gmin=1e-17" in text
    assert ".temp 25" in text and ".param vdd=1.6" in text
    assert "corners/ss.spice" in text
    # every study and bench loads the kit's combined model set, as signoff does
    assert all("libs.tech/combined/" in line for line in text.splitlines() if line.startswith(".include"))
    with pytest.raises(ConfigurationError, match="no corner nokit"):
        configuration.corner(config, "nokit")
