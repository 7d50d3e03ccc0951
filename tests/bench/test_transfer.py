#------------------------------------------------------------------------------
# test_transfer.py     Tests of the transfer bench and the swing choice
#------------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

import benchlib
import transfer

ROOT = Path(__file__).resolve().parents[2]

FIGURES = ["y_at_0", "y_at_half", "y_at_vdd", "gain_max", "chain_low_v", "chain_high_v",
           "low_v", "high_v", "low_share", "high_share", "margin_mv", "y_at_low_v", "y_at_high_v",
           "aclkp_static_at_low_na", "aclkp_static_at_high_na",
           "stage1_low_10ns_share", "stage1_high_10ns_share", "stage6_low_10ns_share", "stage6_high_10ns_share",
           "stage1_low_50ns_share", "stage1_high_50ns_share", "stage6_low_50ns_share", "stage6_high_50ns_share"]


#------------------------------------------------------------------------------
# Margin limit
#------------------------------------------------------------------------------

def test_pair_just_inside_the_margin_meets():
    swing = transfer.choose_swing([0.0, 0.4, 0.6, 1.0], [1.0, 0.651, 0.349, 0.0])
    assert (swing.low, swing.high, swing.meets) == (0.4, 0.6, True)
    assert swing.margin == pytest.approx(0.051)


@pytest.mark.parametrize("vout", [
    [1.0, 0.649, 0.349, 0.0],
    [1.0, 0.651, 0.351, 0.0],
    [1.0, 0.649, 0.351, 0.0],
])
def test_pair_just_past_the_margin_does_not_meet(vout):
    swing = transfer.choose_swing([0.0, 0.4, 0.6, 1.0], vout)
    assert (swing.low, swing.high, swing.meets) == (0.4, 0.6, False)
    assert swing.margin == pytest.approx(0.049)


def test_margin_is_a_parameter():
    vin, vout = [0.0, 0.4, 0.6, 1.0], [1.0, 0.651, 0.349, 0.0]
    assert transfer.choose_swing(vin, vout, margin=0.05).meets
    assert not transfer.choose_swing(vin, vout, margin=0.052).meets


#------------------------------------------------------------------------------
# Choice among candidates
#------------------------------------------------------------------------------

def test_widest_pair_wins_when_found_first():
    # (0.1, 0.7) and (0.8, 0.9) both meet with 100 mV.
    swing = transfer.choose_swing([0.1, 0.7, 0.8, 0.9], [0.8, 0.0, 1.0, 0.7])
    assert (swing.low, swing.high) == (0.1, 0.7)


def test_widest_pair_wins_when_found_last():
    # (0.1, 0.2) and (0.3, 0.9) both meet with 100 mV.
    swing = transfer.choose_swing([0.1, 0.2, 0.3, 0.9], [0.3, 0.0, 1.0, 0.2])
    assert (swing.low, swing.high) == (0.3, 0.9)


def test_widest_pair_of_a_monotonic_curve():
    # (0.2, 0.7) meets with 100 mV and (0.45, 0.55) with 100 mV.
    swing = transfer.choose_swing([0.0, 0.2, 0.45, 0.55, 0.7, 1.0], [1.0, 0.8, 0.65, 0.35, 0.1, 0.0])
    assert (swing.low, swing.high, swing.meets) == (0.2, 0.7, True)


@pytest.mark.parametrize("vout, expected", [
    ([0.3, 0.0, 0.6, 0.1], (0.3, 0.4, 0.2)),
    ([0.4, -0.1, 0.5, 0.2], (0.1, 0.2, 0.2)),
])
def test_equal_widths_go_to_the_larger_margin(vout, expected):
    swing = transfer.choose_swing([0.1, 0.2, 0.3, 0.4], vout)
    assert (swing.low, swing.high) == expected[:2]
    assert swing.margin == pytest.approx(expected[2])


@pytest.mark.parametrize("vout, expected", [
    ([0.23, 0.07, 0.44, 0.26], (0.3, 0.4, 0.04)),
    ([0.24, 0.06, 0.43, 0.27], (0.1, 0.2, 0.04)),
])
def test_best_margin_wins_when_none_meets(vout, expected):
    swing = transfer.choose_swing([0.1, 0.2, 0.3, 0.4], vout)
    assert not swing.meets
    assert (swing.low, swing.high) == expected[:2]
    assert swing.margin == pytest.approx(expected[2])


#------------------------------------------------------------------------------
# Curve helpers
#------------------------------------------------------------------------------

@pytest.mark.parametrize("vout, expected", [
    ([1.0, 0.0, -0.2, -0.3], 10.0),
    ([1.0, 0.9, 0.7, -0.3], 10.0),
])
def test_largest_gain_in_either_place(vout, expected):
    assert transfer.largest_gain([0.0, 0.1, 0.2, 0.3], vout) == pytest.approx(expected)


def test_value_between_points_is_interpolated():
    assert transfer.value_at([0.0, 1.0], [1.5, 0.5], 0.25) == pytest.approx(1.25)


def test_value_outside_the_sweep_is_an_error():
    with pytest.raises(ValueError, match="outside"):
        transfer.value_at([0.0, 1.0], [1.5, 0.5], 1.01)


@pytest.mark.parametrize("vin, vout, message", [
    ([0.0, 0.1], [1.0], "2 inputs but 1 outputs"),
    ([0.0], [1.0], "at least two"),
    ([0.0, 0.1, 0.1], [1.0, 0.9, 0.8], "does not rise"),
    ([0.0, 0.2, 0.1], [1.0, 0.9, 0.8], "does not rise"),
    ([0.0, 0.1], [1.0, float("nan")], "not finite"),
])
def test_garbled_curve_is_an_error(vin, vout, message):
    with pytest.raises(ValueError, match=message):
        transfer.choose_swing(vin, vout)


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def test_deck_holds_the_bias_and_a_chain_of_six(tt_corner, cell_netlist):
    environment = benchlib.environment({**tt_corner, "SIGNOFF_NETLIST": str(cell_netlist)})
    ports = benchlib.subckt_ports(cell_netlist.read_text(), "aqs_pd2nw_inv_1")
    deck, points = transfer.build_deck("aqs_pd2nw_inv_1", ports, environment, cell_netlist, 1.8)
    assert points == 1801
    assert "VACLKP aclkp 0 {vdd}" in deck and "VACLKN aclkn 0 0" in deck
    assert "XDUT in aclkn aclkp_dut vgnd vnb vpwr out aqs_pd2nw_inv_1" in deck
    assert "XC1" not in deck and "XUP1" not in deck
    assert "dc VIN 0 1.8 0.001" in deck


def test_chain_deck_steps_between_the_levels(tt_corner, cell_netlist):
    environment = benchlib.environment({**tt_corner, "SIGNOFF_NETLIST": str(cell_netlist)})
    ports = benchlib.subckt_ports(cell_netlist.read_text(), "aqs_pd2nw_inv_1")
    deck, names, stop = transfer.chain_deck("aqs_pd2nw_inv_1", ports, environment, cell_netlist, 0.7, 1.1)
    assert "VSTEP_up up0 0 pwl(0 0.7 1e-09 0.7 1.1e-09 1.1)" in deck
    assert "VSTEP_down down0 0 pwl(0 1.1 1e-09 1.1 1.1e-09 0.7)" in deck
    assert "XUP6 up5 aclkn aclkp vgnd vnb vpwr up6 aqs_pd2nw_inv_1" in deck and "XUP7" not in deck
    assert "XC6 c5 aclkn aclkp vgnd vnb vpwr c6 aqs_pd2nw_inv_1" in deck and "XC7" not in deck
    assert "dc VCHAIN 0 1.8 1.8" in deck
    assert "meas tran up_stage6_50ns find v(up6) at=5.1e-08" in deck
    assert stop == pytest.approx(51e-9)
    assert len(names) == 8 and "uic" not in deck


@pytest.mark.parametrize("name, expected", [
    ("up_stage1_10ns", "stage1_low_10ns_share"),
    ("up_stage6_10ns", "stage6_high_10ns_share"),
    ("down_stage1_50ns", "stage1_high_50ns_share"),
    ("down_stage6_50ns", "stage6_low_50ns_share"),
])
def test_chain_levels_are_named_by_where_they_head(name, expected):
    assert transfer.chain_figures({name: 0.9}, 1.8) == {expected: pytest.approx(0.5)}


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

def run_bench(environment, *arguments):
    result = subprocess.run(["python3", "bench/transfer.py", "aqs_pd2nw_inv_1", *arguments], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return benchlib.parse_figures(result.stdout, FIGURES)


def test_margin_agrees_with_a_second_simulation(tmp_path, tt_corner, cell_netlist, monkeypatch):
    environment = {**tt_corner, "SIGNOFF_NETLIST": str(cell_netlist)}
    figures = run_bench(environment)
    low, high = figures["low_v"], figures["high_v"]
    assert figures["chain_low_v"] < figures["chain_high_v"]
    assert figures["low_share"] == pytest.approx(low / 1.8, rel=1e-5)

    # Drive two separate stages at L and H and read their outputs at the operating point.
    deck = "\n".join([
        "* margin check",
        f".include {tt_corner['SIGNOFF_HEADER']}",
        f".include {cell_netlist}",
        "VACLKP aclkp 0 1.8",
        "VZERO zero 0 0",
        f"VLOW low 0 {low}",
        f"VHIGH high 0 {high}",
        "XLOW low zero aclkp zero zero aclkp out_low aqs_pd2nw_inv_1",
        "XHIGH high zero aclkp zero zero aclkp out_high aqs_pd2nw_inv_1",
        benchlib.control_block("op", f"let above = (v(out_low) - {high}) * 1000",
                               f"let below = ({low} - v(out_high)) * 1000", "print above below"),
        ".end"])
    monkeypatch.setenv("SPICE_USERINIT_DIR", tt_corner["SPICE_USERINIT_DIR"])
    output = benchlib.run_deck(deck, "margin", tmp_path)
    sides = benchlib.parse_figures(output, ["above", "below"])
    assert min(sides["above"], sides["below"]) == pytest.approx(figures["margin_mv"], abs=0.1)


def test_static_current_and_chain_agree_with_a_second_simulation(tmp_path, tt_corner, cell_netlist, monkeypatch):
    environment = {**tt_corner, "SIGNOFF_NETLIST": str(cell_netlist)}
    figures = run_bench(environment)
    low, high = figures["low_v"], figures["high_v"]

    # Operating point of one stage at each level, and a plain chain stepped at 1 ns.
    deck = "\n".join([
        "* static current and chain check",
        f".include {tt_corner['SIGNOFF_HEADER']}",
        f".include {cell_netlist}",
        "VACLKP aclkp 0 1.8",
        "VPWR vpwr 0 1.8",
        "VZERO zero 0 0",
        f"VLOW low 0 {low}",
        f"VHIGH high 0 {high}",
        "VPLOW aclkp_low 0 1.8",
        "VPHIGH aclkp_high 0 1.8",
        "XLOW low zero aclkp_low zero zero vpwr out_low aqs_pd2nw_inv_1",
        "XHIGH high zero aclkp_high zero zero vpwr out_high aqs_pd2nw_inv_1",
        f"VSTEP s0 0 pwl(0 {low} 1n {low} 1.1n {high})",
        *[f"XS{k} s{k - 1} zero aclkp zero zero vpwr s{k} aqs_pd2nw_inv_1" for k in range(1, 7)],
        benchlib.control_block("op", "let at_low = -i(VPLOW) * 1e9", "let at_high = -i(VPHIGH) * 1e9",
                               "print at_low at_high", "tran 20p 11n 0 20p",
                               "meas tran first find v(s1) at=11n", "meas tran last find v(s6) at=11n"),
        ".end"])
    monkeypatch.setenv("SPICE_USERINIT_DIR", tt_corner["SPICE_USERINIT_DIR"])
    output = benchlib.run_deck(deck, "second", tmp_path)
    second = benchlib.parse_figures(output, ["at_low", "at_high", "first", "last"])
    assert figures["aclkp_static_at_low_na"] == pytest.approx(second["at_low"], rel=0.01)
    assert figures["aclkp_static_at_high_na"] == pytest.approx(second["at_high"], rel=0.01)
    assert figures["stage1_low_10ns_share"] == pytest.approx(second["first"] / 1.8, rel=0.01)
    assert figures["stage6_high_10ns_share"] == pytest.approx(second["last"] / 1.8, rel=0.01)


#------------------------------------------------------------------------------
# Stated levels
#------------------------------------------------------------------------------

@pytest.mark.parametrize("levels, expected", [
    ({"up_stage1_judged": 0.55, "down_stage1_judged": 1.05}, 0.05),
    ({"up_stage1_judged": 0.62, "down_stage1_judged": 0.98}, -0.02),
    ({"up_stage6_judged": 0.99, "down_stage6_judged": 0.58}, -0.01),
])
def test_step_slack_is_the_least_in_either_order(levels, expected):
    # stated L = 0.6 V and H = 1.0 V; stage 1 of the up chain heads low
    assert transfer.step_slack(levels, 0.6, 1.0) == pytest.approx(expected)
    reversed_levels = dict(reversed(list(levels.items())))
    assert transfer.step_slack(reversed_levels, 0.6, 1.0) == pytest.approx(expected)


def test_output_on_its_level_has_no_slack():
    assert transfer.step_slack({"up_stage1_judged": 0.6, "down_stage1_judged": 1.0}, 0.6, 1.0) == 0


def test_step_slack_needs_a_level():
    with pytest.raises(ValueError, match="no chain level"):
        transfer.step_slack({}, 0.6, 1.0)


def test_chain_deck_reads_where_the_logic_check_judges(tt_corner, cell_netlist):
    environment = benchlib.environment({**tt_corner, "SIGNOFF_NETLIST": str(cell_netlist)})
    reads = {"judged": 90e-9, "step": 100e-9}
    deck, names, stop = transfer.chain_deck("aqs_pd2nw_inv_1", benchlib.subckt_ports(cell_netlist.read_text(), "aqs_pd2nw_inv_1"),
                                            environment, cell_netlist, 0.7, 1.0, reads)
    assert stop == pytest.approx(101e-9)
    assert "find v(up1) at=9.1e-08" in deck and "find v(down6) at=1.01e-07" in deck
    assert sorted(names) == sorted(f"{tag}_stage{stage}_{label}" for tag in ("up", "down")
                                   for stage in (1, 6) for label in reads)
