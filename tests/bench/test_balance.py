#------------------------------------------------------------------------------
# test_balance.py      Tests of the balance bench
#------------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

import balance
import benchlib
import configuration

ROOT = Path(__file__).resolve().parents[2]

FIGURES = ["rise_ps", "fall_ps", "mismatch_pct", "middle_v", "low_share", "high_share",
           "aclkp_charge_fc", "rise_90_ps", "output_charge_fc", "output_share", "delays_positive"]


#------------------------------------------------------------------------------
# Mismatch
#------------------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall", [(110e-12, 90e-12), (90e-12, 110e-12)])
def test_mismatch_by_hand(rise, fall):
    assert balance.mismatch_pct(rise, fall) == pytest.approx(20.0)


def test_equal_delays_have_no_mismatch():
    assert balance.mismatch_pct(700e-12, 700e-12) == 0.0


@pytest.mark.parametrize("rise, fall", [(0.0, 90e-12), (110e-12, -1e-12), (float("nan"), 90e-12)])
def test_delay_that_is_not_positive_is_an_error(rise, fall):
    with pytest.raises(ValueError, match="must be positive"):
        balance.mismatch_pct(rise, fall)


#------------------------------------------------------------------------------
# Crossings
#------------------------------------------------------------------------------

TIMES = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]


def test_rising_crossing_is_interpolated():
    assert balance.crossing(TIMES, [0.0, 0.0, 0.4, 1.2, 1.2], 0.8, "rise", 0.0, "y") == pytest.approx(2.5e-9)


def test_falling_crossing_is_interpolated():
    assert balance.crossing(TIMES, [1.2, 1.2, 0.8, 0.0, 0.0], 0.2, "fall", 0.0, "y") == pytest.approx(2.75e-9)


def test_crossing_before_the_start_is_skipped():
    values = [0.0, 1.0, 0.0, 1.0, 1.0]
    assert balance.crossing(TIMES, values, 0.5, "rise", 1.5e-9, "y") == pytest.approx(2.5e-9)


def test_crossing_in_the_wrong_direction_does_not_count():
    with pytest.raises(benchlib.BenchError, match="does not fall"):
        balance.crossing(TIMES, [0.0, 0.0, 0.4, 1.2, 1.2], 0.8, "fall", 0.0, "y")


def test_edge_just_short_of_the_level_fails_with_the_window():
    with pytest.raises(benchlib.BenchError) as failure:
        balance.crossing(TIMES, [0.0, 0.0, 0.4, 0.799, 0.799], 0.8, "rise", 0.2e-9, "the rising output")
    message = str(failure.value)
    assert "within the window 0.2 ns to 4 ns" in message
    assert "0.799" not in message


def test_edge_that_ends_on_the_level_counts():
    assert balance.crossing(TIMES, [0.0, 0.0, 0.4, 0.8, 0.8], 0.8, "rise", 0.0, "y") == pytest.approx(3e-9)


@pytest.mark.parametrize("times, values", [([0.0, 1e-9], [0.0]), ([0.0], [0.0])])
def test_garbled_waveform_is_an_error(times, values):
    with pytest.raises(benchlib.BenchError, match="waveform has"):
        balance.crossing(times, values, 0.5, "rise", 0.0, "y")


def test_unknown_direction_is_an_error():
    with pytest.raises(ValueError, match="rise or fall"):
        balance.crossing(TIMES, [0.0] * 5, 0.5, "up", 0.0, "y")


#------------------------------------------------------------------------------
# Charge and settling
#------------------------------------------------------------------------------

def test_constant_current_gives_current_times_time():
    assert balance.charge(TIMES, [2e-6] * 5, 0.5e-9, 3.5e-9) == pytest.approx(6e-15)


def test_ramp_current_is_integrated_by_trapezoids():
    # i = t * 1 A/ns: the integral from 1 ns to 3 ns is (9 - 1) / 2 nC.
    currents = [time * 1e9 for time in TIMES]
    assert balance.charge(TIMES, currents, 1e-9, 3e-9) == pytest.approx(4e-9)
    assert balance.charge(TIMES, currents, 1.5e-9, 2.5e-9) == pytest.approx(2e-9)


def test_empty_charge_interval_is_an_error():
    with pytest.raises(ValueError, match="empty"):
        balance.charge(TIMES, [1.0] * 5, 2e-9, 2e-9)


@pytest.mark.parametrize("values, expected", [
    ([0.2, 0.2, 0.6, 1.2, 1.2], 2.0 + 0.5 / 0.6),
    ([1.2, 1.2, 0.8, 0.2, 0.2], 2.0 + 0.5 / 0.6),
])
def test_settling_is_90_percent_of_the_step(values, expected):
    assert balance.settled(TIMES, values, 0.5e-9, "y") == pytest.approx(expected * 1e-9)


def test_output_that_does_not_move_is_an_error():
    with pytest.raises(benchlib.BenchError, match="does not move"):
        balance.settled(TIMES, [0.3] * 5, 0.5e-9, "y")


#------------------------------------------------------------------------------
# Figures from waveforms
#------------------------------------------------------------------------------

def synthetic(rise_at, fall_at, current_from=10):
    """Curve with the swing 0.4 to 0.6 V (middle 0.5 V) and edges whose outputs cross it at rise_at and fall_at ns."""
    curve = ([0.0, 0.4, 0.6, 1.0], [1.0, 0.651, 0.349, 0.0])
    rows = []
    for step in range(0, 401):
        time = step * 0.1e-9
        in_rise = 1.0 if step < 10 else 0.0
        in_fall = 1.0 - in_rise
        out_rise = 0.0 if step < round(rise_at * 10) else 1.0
        out_fall = 1.0 if step < round(fall_at * 10) else 0.0
        aclkp = -1e-6 if current_from <= step <= 110 else 0.0
        sense = 0.5e-6 if current_from <= step <= 110 else 0.0
        rows.append([time, in_rise, out_rise, in_fall, out_fall, aclkp, sense])
    return curve, rows


@pytest.mark.parametrize("rise_at, fall_at", [(4.0, 3.0), (3.0, 4.0)])
def test_delays_follow_their_own_edges_in_both_orders(rise_at, fall_at):
    curve, rows = synthetic(rise_at, fall_at)
    figures = balance.figures(*curve, rows, 1.0)
    assert figures["middle_v"] == pytest.approx(0.5)
    # Each step is one sample of 0.1 ns, crossed halfway.
    assert figures["rise_ps"] == pytest.approx((rise_at - 1.0) * 1e3, abs=1)
    assert figures["fall_ps"] == pytest.approx((fall_at - 1.0) * 1e3, abs=1)


def test_charge_and_share_by_hand():
    curve, rows = synthetic(4.0, 3.0)
    figures = balance.figures(*curve, rows, 1.0)
    # The output steps between 3.9 and 4 ns, so its 90% point is 3.99 ns, and
    # 1 uA flows from 0.95 ns on average.
    assert figures["rise_90_ps"] == pytest.approx(3790, abs=1)
    assert figures["aclkp_charge_fc"] == pytest.approx(3.04, rel=0.001)
    assert figures["output_share"] == pytest.approx(0.5, rel=0.02)


@pytest.mark.parametrize("rise_at, fall_at, positive", [(4.0, 3.0, 1.0), (4.0, 0.8, 0.0), (0.8, 3.0, 0.0)])
def test_output_ahead_of_its_input_is_no_delay(rise_at, fall_at, positive):
    curve, rows = synthetic(rise_at, fall_at, current_from=5)
    # An output that steps before the input's 0.95 ns crossing gives a negative delay.
    figures = balance.figures(*curve, rows, 1.0)
    assert figures["delays_positive"] == positive
    assert ("mismatch_pct" in figures) == bool(positive)


def test_output_that_never_crosses_fails():
    curve, rows = synthetic(50.0, 3.0)
    with pytest.raises(benchlib.BenchError, match="rising output does not rise .* within the window"):
        balance.figures(*curve, rows, 1.0)


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def test_deck_has_driver_dut_and_four_loads_per_edge(tt_corner, cell_netlist):
    environment = benchlib.environment({**tt_corner, "SIGNOFF_NETLIST": str(cell_netlist)})
    ports = benchlib.subckt_ports(cell_netlist.read_text(), "aqs_pd2nw_inv_1")
    deck = balance.build_deck("aqs_pd2nw_inv_1", ports, environment, [cell_netlist])
    for tag in ("rise", "fall"):
        assert f"XDRV_{tag} src_{tag} aclkn aclkp vgnd vnb vpwr in_{tag} aqs_pd2nw_inv_1" in deck
        assert f"XLOAD4_{tag}" in deck and f"XLOAD5_{tag}" not in deck
    assert "XDUT_rise in_rise aclkn aclkp_dut vgnd vnb vpwr out_rise aqs_pd2nw_inv_1" in deck
    assert "XDUT_fall in_fall aclkn aclkp vgnd vnb vpwr out_fall aqs_pd2nw_inv_1" in deck
    assert "VSENSE out_rise load_rise 0" in deck
    assert "XLOAD1_rise load_rise" in deck
    assert "uic" not in deck and ".ic" not in deck
    assert "stop after" in deck and "tran 2e-11 4e-08 0 2e-11" in deck


@pytest.mark.parametrize("window, step", [(20e-9, "2e-11"), (400e-9, "2e-10"), (20e-6, "5e-10")])
def test_step_follows_the_window_within_its_bounds(tt_corner, cell_netlist, window, step):
    environment = benchlib.environment({**tt_corner, "SIGNOFF_NETLIST": str(cell_netlist)})
    ports = benchlib.subckt_ports(cell_netlist.read_text(), "aqs_pd2nw_inv_1")
    deck = balance.build_deck("aqs_pd2nw_inv_1", ports, environment, [cell_netlist], window)
    assert f"tran {step} {window:.6g} 0 {step}" in deck


@pytest.mark.parametrize("window", [3e-9, 0.0, -40e-9, float("nan")])
def test_window_too_short_is_an_error(tt_corner, cell_netlist, window):
    environment = benchlib.environment({**tt_corner, "SIGNOFF_NETLIST": str(cell_netlist)})
    ports = benchlib.subckt_ports(cell_netlist.read_text(), "aqs_pd2nw_inv_1")
    with pytest.raises(benchlib.BenchError, match="too short"):
        balance.build_deck("aqs_pd2nw_inv_1", ports, environment, [cell_netlist], window)


def test_wire_loads_each_output_beside_its_loads(tt_corner, cell_netlist):
    environment = benchlib.environment({**tt_corner, "SIGNOFF_NETLIST": str(cell_netlist)})
    ports = benchlib.subckt_ports(cell_netlist.read_text(), "aqs_pd2nw_inv_1")
    plain = balance.build_deck("aqs_pd2nw_inv_1", ports, environment, [cell_netlist])
    wired = balance.build_deck("aqs_pd2nw_inv_1", ports, environment, [cell_netlist], wire=5e-15)
    assert "CWIRE" not in plain
    # the rise copy's wire sits behind the output sense, with the loads
    assert "CWIRE_rise load_rise 0 5e-15" in wired and "CWIRE_fall out_fall 0 5e-15" in wired
    assert wired.count("CWIRE") == 2


@pytest.mark.parametrize("wire", [5.0, 1e-12, 0.0, -5e-15, float("nan")])
def test_wire_that_is_no_capacitance_in_farads_is_an_error(tt_corner, cell_netlist, wire):
    environment = benchlib.environment({**tt_corner, "SIGNOFF_NETLIST": str(cell_netlist)})
    ports = benchlib.subckt_ports(cell_netlist.read_text(), "aqs_pd2nw_inv_1")
    with pytest.raises(benchlib.BenchError, match="is not a capacitance in farads"):
        balance.build_deck("aqs_pd2nw_inv_1", ports, environment, [cell_netlist], wire=wire)


def test_wire_just_under_the_bound_is_taken(tt_corner, cell_netlist):
    environment = benchlib.environment({**tt_corner, "SIGNOFF_NETLIST": str(cell_netlist)})
    ports = benchlib.subckt_ports(cell_netlist.read_text(), "aqs_pd2nw_inv_1")
    deck = balance.build_deck("aqs_pd2nw_inv_1", ports, environment, [cell_netlist], wire=0.999e-12)
    assert "CWIRE_fall out_fall 0 9.99e-13" in deck


def test_garbled_wire_on_the_command_line_fails(tt_corner, cell_netlist):
    environment = {**tt_corner, "SIGNOFF_NETLIST": str(cell_netlist)}
    result = subprocess.run(["python3", "bench/balance.py", "aqs_pd2nw_inv_1", "--wire", "5f"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 2 and "invalid float value: '5f'" in result.stderr


def test_pnp_copy_takes_its_own_name(cell_netlist):
    text, count = balance.pnp_copy(cell_netlist.read_text(), "aqs_pd2nw_inv_1")
    assert count == 2
    assert ".subckt aqs_pd2nw_inv_1_pnp " in text
    assert "sky130_fd_pr__diode_pd2nw_05v5" not in text


#------------------------------------------------------------------------------
# Run against a second simulation
#------------------------------------------------------------------------------

def test_figures_agree_with_ngspice_measures(tmp_path, tt_corner, cell_netlist, monkeypatch):
    environment = {**tt_corner, "SIGNOFF_NETLIST": str(cell_netlist)}
    result = subprocess.run(["python3", "bench/balance.py", "aqs_pd2nw_inv_1"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = benchlib.parse_figures(result.stdout, FIGURES)
    assert figures["mismatch_pct"] == pytest.approx(balance.mismatch_pct(figures["rise_ps"], figures["fall_ps"]),
                                                    rel=1e-4)

    # The bench's own deck, measured by ngspice at the bench's threshold and times.
    run = Path(environment["SIGNOFF_DIR"])
    deck = (run / "balance_aqs_pd2nw_inv_1.sp").read_text()
    middle = figures["middle_v"]
    done = balance.EDGE_START_S + figures["rise_90_ps"] * 1e-12
    measures = [
        f"meas tran rise_s trig v(in_rise) val={middle} fall=1 targ v(out_rise) val={middle} rise=1",
        f"meas tran fall_s trig v(in_fall) val={middle} rise=1 targ v(out_fall) val={middle} fall=1",
        f"meas tran qp integ i(VACLKP_DUT) from={balance.EDGE_START_S} to={done:.6g}",
        f"meas tran qy integ i(VSENSE) from={balance.EDGE_START_S} to={done:.6g}",
    ]
    deck = deck.replace("let sim_end", "\n".join(measures) + "\nlet sim_end")
    monkeypatch.setenv("SPICE_USERINIT_DIR", tt_corner["SPICE_USERINIT_DIR"])
    output = benchlib.run_deck(deck, "second", tmp_path / "second")
    second = benchlib.parse_figures(output, ["rise_s", "fall_s", "qp", "qy"])
    assert figures["rise_ps"] == pytest.approx(second["rise_s"] * 1e12, rel=0.01)
    assert figures["fall_ps"] == pytest.approx(second["fall_s"] * 1e12, rel=0.01)
    assert figures["aclkp_charge_fc"] == pytest.approx(-second["qp"] * 1e15, rel=0.01)
    assert figures["output_share"] == pytest.approx(second["qy"] / -second["qp"], rel=0.01)


#------------------------------------------------------------------------------
# Stated levels
#------------------------------------------------------------------------------

CURVE_IN  = [0.0, 0.5, 1.0, 1.5]
CURVE_OUT = [1.5, 1.2, 0.4, 0.1]


@pytest.mark.parametrize("level, expected", [(1.2, 0.5), (0.8, 0.75), (0.4, 1.0), (1.35, 0.25)])
def test_inverse_of_the_curve_by_hand(level, expected):
    assert balance.inverse(CURVE_IN, CURVE_OUT, level) == pytest.approx(expected)


@pytest.mark.parametrize("level", [1.51, 0.09])
def test_level_past_the_curve_fails(level):
    with pytest.raises(benchlib.BenchError, match="never reaches"):
        balance.inverse(CURVE_IN, CURVE_OUT, level)


def test_stated_drive_holds_the_input_under_test_at_h_then_l():
    stated = configuration.Levels(0.4, 1.2)
    assert balance.stated_drive(CURVE_IN, CURVE_OUT, stated) == pytest.approx((0.5, 1.0))


def test_slew_between_marks_of_the_stated_swing():
    times = [0.0, 1.0, 2.0]
    rising = [0.0, 1.0, 2.0]
    # marks 0.2 and 0.8 of 0.5 V to 1.5 V: 0.7 V and 1.3 V, 0.6 s apart
    assert balance.edge_slew(times, rising, 0.5, 1.5, (0.2, 0.8), "rise", "edge") == pytest.approx(0.6)
    falling = [2.0, 1.0, 0.0]
    assert balance.edge_slew(times, falling, 0.5, 1.5, (0.2, 0.8), "fall", "edge") == pytest.approx(0.6)


def test_from_stated_needs_the_stated_levels(tmp_path, tt_corner, cell_netlist):
    result = subprocess.run(["python3", "bench/balance.py", "aqs_pd2nw_inv_1", "--from-stated"], cwd=ROOT,
                            env={**tt_corner, "SIGNOFF_NETLIST": str(cell_netlist)}, capture_output=True, text=True)
    assert result.returncode == 1 and "--from-stated needs --stated" in result.stderr


def test_deck_drives_between_the_given_levels(tt_corner, cell_netlist):
    environment = benchlib.environment({**tt_corner, "SIGNOFF_NETLIST": str(cell_netlist)})
    ports = benchlib.subckt_ports(cell_netlist.read_text(), "aqs_pd2nw_inv_1")
    deck = balance.build_deck("aqs_pd2nw_inv_1", ports, environment, [cell_netlist], drive=(0.71, 0.93))
    assert "VSRC_rise src_rise 0 pwl(0 0.71 2e-10 0.71 3e-10 0.93)" in deck
    assert "VSRC_fall src_fall 0 pwl(0 0.93 2e-10 0.93 3e-10 0.71)" in deck
