#------------------------------------------------------------------------------
# test_clockload.py    Clock-load arithmetic, limits and log reading
#------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))

import benchlib   # noqa: E402
import clockload  # noqa: E402
from clockload import Limits, Load, capacitance, clock_extremes, read_limits, read_load, worst  # noqa: E402

LIMITS = Limits(low=-0.3, high=1.95)


def load(state, cp, cn, vdd=1.8):
    return Load(state, cp, cn, *clock_extremes(vdd, cp, cn))


def log(tag, qp_down=4.3e-15, qn_up=-0.30e-15, qp_up=-4.31e-15, qn_down=0.299e-15, output=1.5, end=None):
    lines = [f"qp_down_{tag} = {qp_down:e} from= 1.0e-08 to= 1.1e-07",
             f"qn_up_{tag} = {qn_up:e} from= 1.0e-08 to= 1.1e-07",
             f"qp_up_{tag} = {qp_up:e} from= 1.2e-07 to= 2.2e-07",
             f"qn_down_{tag} = {qn_down:e} from= 1.2e-07 to= 2.2e-07",
             f"y_{tag} = {output:e}"]
    if end is not None:
        lines.append(f"sim_end = {end:e}")
    return "\n".join(lines) + "\n"


#------------------------------------------------------------------------------
# Clock extremes
#------------------------------------------------------------------------------

def test_equal_clocks_stay_on_rails():
    assert clock_extremes(1.8, 1e-15, 1e-15) == pytest.approx((1.8, 0.0))


def test_peak_limit_ratio():
    assert clock_extremes(1.8, 1.18e-15, 1e-15)[0] < 1.95
    assert clock_extremes(1.8, 1.19e-15, 1e-15)[0] > 1.95


def test_trough_limit_ratio():
    assert clock_extremes(1.8, 0.72e-15, 1e-15)[1] > -0.3
    assert clock_extremes(1.8, 0.71e-15, 1e-15)[1] < -0.3


def test_extremes_follow_formula():
    peak, trough = clock_extremes(1.6, 3e-15, 1e-15)
    assert peak == pytest.approx(2 * 1.6 * 3 / 4)
    assert trough == pytest.approx(1.6 * 2 / 4)
    assert peak - trough == pytest.approx(1.6)


@pytest.mark.parametrize("cp, cn", [(0.0, 1e-15), (1e-15, 0.0), (-1e-15, 1e-15), (float("nan"), 1e-15)])
def test_extremes_refuse_bad_capacitance(cp, cn):
    with pytest.raises(benchlib.BenchError, match="positive"):
        clock_extremes(1.8, cp, cn)


#------------------------------------------------------------------------------
# Worst state
#------------------------------------------------------------------------------

def test_worst_peak_in_both_orders():
    mild, heavy = load("out_low", 1.1e-15, 1e-15), load("out_high", 1.3e-15, 1e-15)
    assert worst([mild, heavy], LIMITS) is heavy
    assert worst([heavy, mild], LIMITS) is heavy


def test_worst_trough_in_both_orders():
    mild, heavy = load("out_high", 0.9e-15, 1e-15), load("out_low", 0.6e-15, 1e-15)
    assert worst([mild, heavy], LIMITS) is heavy
    assert worst([heavy, mild], LIMITS) is heavy


def test_worst_weighs_the_narrower_limit():
    # Equal excursions past the rails: 0.15 V of room above VDD, 0.3 V below ground.
    above, below = load("out_high", 1.25e-15, 1e-15), load("out_low", 1e-15, 1.25e-15)
    assert above.peak - 1.8 == pytest.approx(-below.trough)
    assert worst([above, below], LIMITS) is above
    assert worst([below, above], LIMITS) is above


def test_worst_tie_keeps_first():
    first, second = load("out_high", 1e-15, 1e-15), load("out_low", 1e-15, 1e-15)
    assert worst([first, second], LIMITS) is first
    assert worst([second, first], LIMITS) is second


def test_worst_of_nothing():
    with pytest.raises(benchlib.BenchError, match="no data state"):
        worst([], LIMITS)


def test_figures_take_extremes_across_states():
    high, low = load("out_high", 2.8e-15, 0.17e-15), load("out_low", 0.5e-15, 2.1e-15)
    for loads in ([high, low], [low, high]):
        values = clockload.figures(loads, LIMITS, 0.001)
        assert values["aclkn_peak_v"] == pytest.approx(high.peak)
        assert values["aclkp_trough_v"] == pytest.approx(low.trough)
        assert values["ratio"] == pytest.approx(high.ratio)
        assert values["worst_out_high"] == 1
        assert values["cp_ff"] == pytest.approx(2.8)
        assert values["cn_out_low_ff"] == pytest.approx(2.1)


def test_ratio_band_across_states_in_both_orders():
    high, low = load("out_high", 14.77e-15, 15.13e-15), load("out_low", 13.16e-15, 17.35e-15)
    for loads in ([high, low], [low, high]):
        values = clockload.figures(loads, LIMITS, 0.001)
        # 14.77 / 15.13 and 13.16 / 17.35, by hand
        assert values["ratio_max"] == pytest.approx(0.97621, abs=1e-5)
        assert values["ratio_min"] == pytest.approx(0.75850, abs=1e-5)


#------------------------------------------------------------------------------
# Limits file
#------------------------------------------------------------------------------

def test_project_limits():
    assert read_limits() == LIMITS


def test_limits_missing_file(tmp_path):
    with pytest.raises(benchlib.BenchError, match="no limits file"):
        read_limits(tmp_path / "absent.toml")


def test_limits_garbled(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = \n")
    with pytest.raises(benchlib.BenchError, match="limits.toml"):
        read_limits(path)


def test_limits_row_missing(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "adiabatic_aclk_max"\nfigure = "adiabatic.aclk_max_v"\nmax = 1.95\n')
    with pytest.raises(benchlib.BenchError, match="adiabatic.aclk_min_v"):
        read_limits(path)


def test_limits_empty_range(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nfigure = "adiabatic.aclk_max_v"\nmax = -0.5\n'
                    '[[spec]]\nfigure = "adiabatic.aclk_min_v"\nmin = -0.3\n')
    with pytest.raises(benchlib.BenchError, match="empty"):
        read_limits(path)


#------------------------------------------------------------------------------
# Charges from the log
#------------------------------------------------------------------------------

def test_capacitance_from_charge():
    assert capacitance(1.8e-15, 1.8, "ACLKP") == pytest.approx(1e-15)


@pytest.mark.parametrize("charge", [0.0, -1e-16])
def test_capacitance_refuses_wrong_sign(charge):
    with pytest.raises(benchlib.BenchError, match="no capacitance"):
        capacitance(charge, 1.8, "ACLKP")


def test_capacitance_refuses_zero_swing():
    with pytest.raises(benchlib.BenchError, match="swing"):
        capacitance(1e-15, 0.0, "ACLKP")


def test_read_load_signs():
    cp, cn, mismatch = read_load(log("out_high"), "out_high", 1.8, True)
    assert cp == pytest.approx(4.3e-15 / 1.8)
    assert cn == pytest.approx(0.30e-15 / 1.8)
    assert mismatch == pytest.approx(max(0.01 / 4.3, 0.001 / 0.30))


def test_read_load_mismatch_either_way():
    larger = read_load(log("out_low", qp_up=-4.5e-15, output=0.3), "out_low", 1.8, False)[2]
    smaller = read_load(log("out_low", qp_up=-4.1e-15, output=0.3), "out_low", 1.8, False)[2]
    assert larger == pytest.approx(0.2 / 4.3)
    assert smaller == pytest.approx(0.2 / 4.3)


def test_read_load_missing_measure():
    text = "\n".join(line for line in log("out_high").splitlines() if not line.startswith("qn_up"))
    with pytest.raises(benchlib.BenchError, match="qn_up_out_high"):
        read_load(text, "out_high", 1.8, True)


def test_read_load_garbled_value():
    text = log("out_high").replace("qp_down_out_high = 4.300000e-15", "qp_down_out_high = 4.3e-1x")
    with pytest.raises(benchlib.BenchError, match="qp_down_out_high"):
        read_load(text, "out_high", 1.8, True)


def test_read_load_reversed_charge():
    with pytest.raises(benchlib.BenchError, match="ACLKP falling"):
        read_load(log("out_high", qp_down=-4.3e-15), "out_high", 1.8, True)


@pytest.mark.parametrize("output, high", [(0.89, True), (0.91, False)])
def test_read_load_wrong_state(output, high):
    tag = "out_high" if high else "out_low"
    with pytest.raises(benchlib.BenchError, match="not in state"):
        read_load(log(tag, output=output), tag, 1.8, high)


def test_stall_is_a_failure():
    with pytest.raises(benchlib.BenchError, match="stalled"):
        benchlib.check_reached(log("out_high", end=1.5e-9), "sim_end", clockload.times()[-1], "clockload")


#------------------------------------------------------------------------------
# Deck and command line
#------------------------------------------------------------------------------

def test_deck_ramps_and_windows():
    fall_start, fall_end, rise_start, rise_end, stop = clockload.times()
    assert fall_end - fall_start == rise_end - rise_start == clockload.RAMP_S
    assert stop > rise_end
    ports = ["A", "ACLKN", "ACLKP", "VGND", "VNB", "VPWR", "Y"]
    deck = clockload.build_deck("aqs_pd2nw_inv_1", ports, "header.spice", "cell.spice", "tt")
    assert "XDUT_out_high a_out_high aclkn_out_high aclkp_out_high vgnd vnb vpwr y_out_high aqs_pd2nw_inv_1" in deck
    assert "XLOAD_out_low y_out_low aclkn_load aclkp_load vgnd vnb vpwr next_out_low aqs_pd2nw_inv_1" in deck
    assert "VA_out_low     a_out_low     0 {vdd}" in deck
    assert f"stop after {clockload.POINT_BUDGET}" in deck and "set num_threads=1" in deck


def test_deck_refuses_unknown_port():
    with pytest.raises(benchlib.BenchError, match=r"port\(s\) B have no net"):
        clockload.build_deck("aqs_xor2_1", ["A", "B", "ACLKN", "ACLKP", "VGND", "VNB", "VPWR", "Y"],
                             "header.spice", "cell.spice", "tt")


def test_command_without_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert clockload.main(["aqs_pd2nw_inv_1"]) == 1
    assert "environment lacks" in capsys.readouterr().err


def environment(monkeypatch, tmp_path, netlist_text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    values = {"SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
              "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25", "SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_PROCESS": "tt"}
    for name, value in values.items():
        monkeypatch.setenv(name, str(value))


def test_command_netlist_without_cell(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, ".subckt other A Y\nXD1 A Y sky130_fd_pr__diode_pd2nw_05v5 area=1 perim=4\n.ends\n")
    assert clockload.main(["aqs_pd2nw_inv_1"]) == 1
    assert "no subcircuit aqs_pd2nw_inv_1" in capsys.readouterr().err


def test_command_bad_vdd(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, (ROOT / "cells" / "aqs_pd2nw_inv_1.spice").read_text())
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    assert clockload.main(["aqs_pd2nw_inv_1"]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err
