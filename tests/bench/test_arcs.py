#------------------------------------------------------------------------------
# test_arcs.py         Arcs of cells of more than one input in the benches
#------------------------------------------------------------------------------

import pytest

import balance
import benchlib
import clockload
import configuration
import gate
import transfer

LEVELS = configuration.Levels(0.4, 0.6)
XOR = gate.read_function("aqs_xor2_1")


#------------------------------------------------------------------------------
# Balance of every arc
#------------------------------------------------------------------------------

def waves(delays, stage_switch=()):
    """Copies of every XOR arc and edge, the input crossing 0.5 V at 1 ns and the output delays[arc, edge] later."""
    copies, columns = [], []
    for arc in gate.arcs(XOR):
        for edge in ("rise", "fall"):
            input_edge = arc.output_rises_with() if edge == "rise" else \
                ("fall" if arc.output_rises_with() == "rise" else "rise")
            first = 1 + 3 * len(columns)
            copies.append((arc, edge, input_edge, [first, first + 1, first + 2]))
            switches = (arc.name, edge) in stage_switch
            columns.append((input_edge, 1.0, edge, 1.0 + delays[(arc.name, edge)], switches))
    rows = []
    for step in range(0, 401):
        time = step * 0.1e-9
        row = [time]
        for input_edge, at, edge, out_at, switches in columns:
            def level(direction, when):
                after = time * 1e9 >= when
                return (1.0 if after else 0.0) if direction == "rise" else (0.0 if after else 1.0)
            row += [level(input_edge, at), level(edge, out_at), level("rise", at + 0.5) if switches else 0.1]
        rows.append(row)
    return copies, rows


DELAYS = {("a_b0", "rise"): 2.0, ("a_b0", "fall"): 2.0, ("a_b1", "rise"): 1.2, ("a_b1", "fall"): 0.8,
          ("b_a0", "rise"): 2.2, ("b_a0", "fall"): 1.8, ("b_a1", "rise"): 1.0, ("b_a1", "fall"): 1.0}


def test_delays_and_mismatch_of_each_arc_by_hand():
    copies, rows = waves(DELAYS)
    figures = balance.arc_figures(copies, rows, LEVELS, LEVELS)
    assert figures["a_b1_rise_ps"] == pytest.approx(1200, abs=1)
    assert figures["a_b1_mismatch_pct"] == pytest.approx(40.0, rel=1e-3)
    assert figures["b_a0_mismatch_pct"] == pytest.approx(20.0, rel=1e-3)
    assert figures["a_b0_mismatch_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["mismatch_pct"] == pytest.approx(40.0, rel=1e-3)
    assert figures["worst_arc"] == 2
    assert figures["rise_ps"] == pytest.approx(2200, abs=1)
    assert figures["fall_ps"] == pytest.approx(2000, abs=1)
    assert figures["delays_positive"] == 1


@pytest.mark.parametrize("values, expected", [({"a": 5.0, "b": 7.0}, "b"), ({"a": 7.0, "b": 5.0}, "a"),
                                              ({"a": 7.0, "b": 7.0}, "a")])
def test_worst_arc_in_both_orders(values, expected):
    assert balance.worst_arc(values) == expected


def test_worst_arc_of_none_fails():
    with pytest.raises(benchlib.BenchError, match="no arc"):
        balance.worst_arc({})


def test_worst_mismatch_found_in_either_order():
    swapped = dict(DELAYS)
    swapped[("a_b1", "rise")], swapped[("a_b1", "fall")] = 1.0, 1.0
    swapped[("b_a1", "rise")], swapped[("b_a1", "fall")] = 1.2, 0.8
    copies, rows = waves(swapped)
    figures = balance.arc_figures(copies, rows, LEVELS, LEVELS)
    assert figures["worst_arc"] == 4 and figures["mismatch_pct"] == pytest.approx(40.0, rel=1e-3)


def test_stages_counted_from_the_stage_net():
    copies, rows = waves(DELAYS, stage_switch={("a_b0", "rise")})
    figures = balance.arc_figures(copies, rows, LEVELS, LEVELS)
    assert figures["a_b0_rise_stages"] == 2 and figures["a_b0_fall_stages"] == 1
    assert figures["per_stage_ps"] == pytest.approx(2200, abs=1)


def test_arc_whose_output_never_switches_fails():
    copies, rows = waves(DELAYS)
    _, _, _, (_, out, _) = copies[3]
    for row in rows:
        row[out] = 1.0
    with pytest.raises(benchlib.BenchError, match="arc a_b1: the fall output does not fall"):
        balance.arc_figures(copies, rows, LEVELS, LEVELS)


def test_arc_with_a_missing_edge_fails():
    copies, rows = waves(DELAYS)
    with pytest.raises(benchlib.BenchError, match="arc a_b1 has no fall edge"):
        balance.arc_figures(copies[:3] + copies[4:], rows, LEVELS, LEVELS)


def test_no_arc_fails():
    _, rows = waves(DELAYS)
    with pytest.raises(benchlib.BenchError, match="no arc"):
        balance.arc_figures([], rows, LEVELS, LEVELS)


def test_wave_file_short_of_an_arc_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0.1 0.2 0.3\n1e-10 0.1 0.2 0.3\n")
    with pytest.raises(benchlib.BenchError, match="expected 7 columns, found 4"):
        benchlib.read_columns(path, 7)


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0.1 0.2\n1e-10 0.1 x\n")
    with pytest.raises(benchlib.BenchError, match="is not a number"):
        benchlib.read_columns(path, 3)


def test_deck_holds_every_arc_and_edge(tmp_path):
    environment = benchlib.Environment(tmp_path, tmp_path / "header.spice", tmp_path / "cell.spice", 1.8, 25,
                                       "tt_025C_1v80", "tt")
    ports = ["A", "B", "ACLKN", "ACLKP", "VGND", "VNB", "VPB", "VPWR", "X"]
    deck, copies, columns = balance.build_arc_deck("aqs_xor2_1", ports, XOR, environment, ["cell.spice"],
                                                   wire=5e-15, stage_nets=["n"])
    assert len(copies) == 8 and columns == 1 + 8 * 3
    assert "XDUT_a_b1_rise in_a_b1_rise side_b_a_b1_rise" in deck
    # B held high by an inverter whose input is at the low rail
    assert "XSIDE_B_a_b1_rise 0 aclkn aclkp vgnd vnb vpwr vpwr side_b_a_b1_rise aqs_inv_1" in deck
    assert "CWIRE_b_a0_fall out_b_a0_fall 0 5e-15" in deck
    assert "v(xdut_a_b0_rise.n)" in deck


def test_cell_of_two_inputs_needs_a_driver(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt aqs_xor2_1 A B ACLKN ACLKP VGND VNB VPB VPWR X\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in {"SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                        "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25", "SIGNOFF_CORNER": "tt_025C_1v80",
                        "SIGNOFF_PROCESS": "tt"}.items():
        monkeypatch.setenv(name, str(value))
    assert balance.main(["aqs_xor2_1", "--stated", "signoff/aqs.toml"]) == 1
    assert "needs --driver" in capsys.readouterr().err
    assert balance.main(["aqs_xor2_1", "--stated", "signoff/aqs.toml", "--driver", str(tmp_path / "none")]) == 1
    assert "no driver netlist" in capsys.readouterr().err


#------------------------------------------------------------------------------
# Transfer margins of each arc
#------------------------------------------------------------------------------

VIN = [0.0, 0.4, 0.6, 1.0]


def test_inverting_arc_margin_by_hand():
    # f(L) = 0.68 is 80 mV above H, f(H) = 0.33 is 70 mV below L
    assert transfer.arc_margin(VIN, [0.9, 0.68, 0.33, 0.1], 0.4, 0.6, False) == pytest.approx(0.07)


def test_following_arc_margin_by_hand():
    # f(H) = 0.66 is 60 mV above H, f(L) = 0.31 is 90 mV below L
    assert transfer.arc_margin(VIN, [0.1, 0.31, 0.66, 0.9], 0.4, 0.6, True) == pytest.approx(0.06)


def test_arc_read_in_the_wrong_sense_has_no_margin():
    assert transfer.arc_margin(VIN, [0.1, 0.31, 0.66, 0.9], 0.4, 0.6, False) < 0


@pytest.mark.parametrize("margins, expected", [({"a_b0": 0.06, "a_b1": 0.03}, "a_b1"),
                                               ({"a_b0": 0.03, "a_b1": 0.06}, "a_b0")])
def test_least_margin_in_both_orders(margins, expected):
    assert transfer.worst_arc(margins) == expected


def test_step_slack_by_heading():
    levels = {"up_stage1_judged": 0.65, "down_stage1_judged": 0.32}
    heading = {"up_stage1_judged": True, "down_stage1_judged": False}
    assert transfer.step_slack(levels, 0.4, 0.6, heading) == pytest.approx(0.05)
    heading = {"up_stage1_judged": False, "down_stage1_judged": False}
    assert transfer.step_slack(levels, 0.4, 0.6, heading) == pytest.approx(-0.25)


#------------------------------------------------------------------------------
# Clock load of every input state
#------------------------------------------------------------------------------

def test_two_ramp_removes_the_part_that_grows_with_time():
    # Q = C V + I T with C V = 10 fC and I = 20 nA: 12 fC at 100 ns, 18 fC at 400 ns
    short, long = (12e-15, 12e-15, 12e-15, 12e-15), (18e-15, 18e-15, 18e-15, 18e-15)
    assert clockload.two_ramp(short, long, (100e-9, 400e-9)) == pytest.approx((10e-15,) * 4)


def test_two_ramp_with_ramps_out_of_order_fails():
    with pytest.raises(benchlib.BenchError, match="two rising lengths"):
        clockload.two_ramp((1.0,) * 4, (2.0,) * 4, (400e-9, 100e-9))


def test_states_of_xor_and_their_outputs():
    states = clockload.function_states(XOR)
    assert [(state.tag, state.output_high) for state in states] == [
        ("a0b0", False), ("a0b1", True), ("a1b0", True), ("a1b1", False)]
    assert states[1].levels == {"A": "0", "B": "vdd"}


def test_deck_of_four_states_on_an_inverter_load():
    load = clockload.LoadCell("aqs_inv_1", ("A", "ACLKN", "ACLKP", "VGND", "VNB", "VPB", "VPWR", "Y"), "A", "Y")
    ports = ["A", "B", "ACLKN", "ACLKP", "VGND", "VNB", "VPB", "VPWR", "X"]
    deck = clockload.build_deck("aqs_xor2_1", ports, "header.spice", "cell.spice", "tt",
                                clockload.function_states(XOR, "0.66", "0.95"), load, output="X",
                                netlists=["inv.spice"])
    assert "XDUT_a1b0 a_a1b0 b_a1b0 aclkn_a1b0 aclkp_a1b0 vgnd vnb vpwr vpwr y_a1b0 aqs_xor2_1" in deck
    assert "VB_a1b0     b_a1b0     0 {0.66}" in deck
    assert "XLOAD_a0b1 y_a0b1 aclkn_load aclkp_load vgnd vnb vpwr vpwr next_a0b1 aqs_inv_1" in deck
    assert ".include inv.spice" in deck


def test_spread_of_the_states():
    limits = clockload.Limits(-0.3, 1.95)
    loads = [clockload.Load("a0b0", 10e-15, 12e-15, 1.6, -0.1), clockload.Load("a1b1", 11.5e-15, 11e-15, 1.7, 0.0)]
    values = clockload.figures(loads, limits, 0.0)
    assert values["cp_spread_ff"] == pytest.approx(1.5) and values["cn_spread_ff"] == pytest.approx(1.0)
    assert values["worst_state"] == 1
