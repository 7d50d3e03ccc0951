#------------------------------------------------------------------------------
# test_stall.py        P2 stall and the solver settings tried on it
#------------------------------------------------------------------------------

import pytest

from p2_spice import case_deck, figure, run, with_option

CHARGING_STOP_S = 20e-9
CELL_STOP_S     = 40e-9

# Solver settings that leave the charging path stalled
NO_CURE = [
    "method=gear",
    "method=gear maxord=2",
    "reltol=1e-4",
    "reltol=1e-2",
    "abstol=1e-10",
    "abstol=1e-8",
    "vntol=1e-4",
    "chgtol=1e-12",
    "trtol=1",
    "trtol=20",
    "gmin=1e-10",
    "rshunt=1e12",
    "rshunt=1e9",
    "klu",
    "itl4=100",
    "xmu=0.3",
    "method=gear reltol=1e-4 gmin=1e-10 rshunt=1e9 klu",
]


def ends(log, stop):
    end, stalled = figure(log, "end_time"), figure(log, "stalled")
    assert (end >= stop * (1 - 1e-9)) == (stalled == 0), f"deck decided stalled={stalled} at {end} s"
    return end, bool(stalled)


#------------------------------------------------------------------------------
# Reproduction
#------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_025C_1v60"])
def test_kit_rs_int_stalls_charging_path(tmp_path, corner):
    end, stalled = ends(run(case_deck("stall_charging_path.sp", corner), tmp_path, "stall"), CHARGING_STOP_S)
    assert stalled and end < 3e-9


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_025C_1v60"])
def test_zero_rs_int_runs_charging_path(tmp_path, corner):
    log = run(case_deck("cured_charging_path.sp", corner), tmp_path, "cured")
    end, stalled = ends(log, CHARGING_STOP_S)
    assert not stalled
    assert 0.5 < figure(log, "y_9ns") < 1.8


def test_kit_rs_int_stalls_cell(tmp_path):
    end, stalled = ends(run(case_deck("stall_cell.sp"), tmp_path, "cell"), CELL_STOP_S)
    assert stalled and end < 1e-9


def test_zero_rs_int_runs_cell(tmp_path):
    deck = case_deck("stall_cell.sp").replace("perim=1.6\n", "perim=1.6 rs_int=0\n")
    assert deck.count("rs_int=0") == 2
    end, stalled = ends(run(deck, tmp_path, "cell"), CELL_STOP_S)
    assert not stalled


#------------------------------------------------------------------------------
# Solver settings
#------------------------------------------------------------------------------

@pytest.mark.parametrize("option", NO_CURE)
def test_setting_leaves_stall(tmp_path, option):
    deck = with_option(case_deck("stall_charging_path.sp"), option)
    end, stalled = ends(run(deck, tmp_path, "setting"), CHARGING_STOP_S)
    assert stalled, f".option {option} ran the charging path to {end} s"


# An abstol of 30 nA or more lets the charging path through, but its output
# then departs from the rs_int = 0 run, so loose abstol is no cure.
@pytest.mark.parametrize("option", ["abstol=3e-8", "abstol=1e-7"])
def test_loose_abstol_moves_charging_path_output(tmp_path, option):
    reference = run(case_deck("cured_charging_path.sp"), tmp_path / "zero", "cured")
    loose = run(with_option(case_deck("stall_charging_path.sp"), option), tmp_path / "loose", "loose")
    assert not ends(loose, CHARGING_STOP_S)[1]
    assert abs(figure(loose, "y_19ns") - figure(reference, "y_19ns")) > 0.01


def test_loose_abstol_stalls_cell(tmp_path):
    deck = with_option(case_deck("stall_cell.sp"), "abstol=1e-8")
    end, stalled = ends(run(deck, tmp_path, "abstol"), CELL_STOP_S)
    assert stalled


def test_looser_abstol_moves_cell_output(tmp_path):
    reference = run(case_deck("stall_cell.sp").replace("perim=1.6\n", "perim=1.6 rs_int=0\n"), tmp_path / "zero", "cell")
    loose = run(with_option(case_deck("stall_cell.sp"), "abstol=1e-7"), tmp_path / "loose", "cell")
    assert not ends(loose, CELL_STOP_S)[1]
    assert abs(figure(loose, "y_max") - figure(reference, "y_max")) > 0.01
