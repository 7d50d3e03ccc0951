#------------------------------------------------------------------------------
# test_benchlib.py     Tests of the shared bench helpers
#------------------------------------------------------------------------------

import io
import os
import subprocess
from pathlib import Path

import pytest

import benchlib

ROOT  = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "bench"

ENVIRONMENT_NAMES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                     "SIGNOFF_TEMP", "SIGNOFF_CORNER", "SIGNOFF_PROCESS")


#------------------------------------------------------------------------------
# Figure lines
#------------------------------------------------------------------------------

def test_measure_lines_of_a_real_run():
    text = (CASES / "balance_tt.out").read_text()
    figures = benchlib.parse_figures(text, ["sim_end", "rise_s", "fall_s"])
    assert figures == {"sim_end": 2e-08, "rise_s": 7.105526e-10, "fall_s": 6.568104e-10}


def test_name_is_matched_without_case():
    figures = benchlib.parse_figures("RISE_S = 1.5e-10 targ= 2e-10 trig= 5e-11\n", ["rise_s"])
    assert figures["rise_s"] == 1.5e-10


def test_last_value_of_a_name_counts():
    text = "gain = 2.0\ngain = 3.0\n"
    assert benchlib.parse_figures(text, ["gain"])["gain"] == 3.0


def test_missing_measure_line_is_an_error():
    text = (CASES / "balance_pnp_measure_failed.out").read_text()
    with pytest.raises(benchlib.BenchError, match="no value for rise_s"):
        benchlib.parse_figures(text, ["rise_s", "fall_s"])


@pytest.mark.parametrize("value", ["failed", "1.2.3", "nan", "inf", "", "7.1e-10ps"])
def test_garbled_measure_value_is_an_error(value):
    with pytest.raises(benchlib.BenchError, match="rise_s"):
        benchlib.parse_figures(f"rise_s = {value} targ= 1e-9\n", ["rise_s"])


def test_printed_figures_are_name_value_lines():
    stream = io.StringIO()
    benchlib.print_figures({"rise_ps": 710.5526, "mismatch_pct": 7.86}, stream)
    assert stream.getvalue().splitlines() == ["rise_ps      = 710.553", "mismatch_pct = 7.86"]


def test_printing_a_nan_figure_is_an_error():
    with pytest.raises(benchlib.BenchError, match="not finite"):
        benchlib.print_figures({"rise_ps": float("nan")}, io.StringIO())


#------------------------------------------------------------------------------
# ngspice output
#------------------------------------------------------------------------------

def test_clean_output_passes():
    benchlib.check_output((CASES / "balance_tt.out").read_text(), "case")


def test_failed_operating_point_is_an_error_even_with_zero_measures():
    text = (CASES / "balance_operating_point_failed.out").read_text()
    assert benchlib.parse_figures(text, ["rise_s"])["rise_s"] == 0.0
    with pytest.raises(benchlib.BenchError, match="Transient op failed"):
        benchlib.check_output(text, "case")


def test_failed_measure_is_an_error():
    text = (CASES / "balance_pnp_measure_failed.out").read_text()
    with pytest.raises(benchlib.BenchError, match="out of interval"):
        benchlib.check_output(text, "case")


def test_spent_time_point_budget_is_a_stall():
    text = (CASES / "transient_budget_spent.out").read_text()
    with pytest.raises(benchlib.BenchError, match="stall"):
        benchlib.check_output(text, "case")
    with pytest.raises(benchlib.BenchError, match="stalled at 2.228e-10 s of 2e-08 s"):
        benchlib.check_reached(text, "sim_end", 20e-9, "case")


def test_end_time_just_short_of_stop_is_a_stall():
    with pytest.raises(benchlib.BenchError, match="stalled"):
        benchlib.check_reached("sim_end = 1.9999e-08\n", "sim_end", 20e-9, "case")
    benchlib.check_reached("sim_end = 2.0000e-08\n", "sim_end", 20e-9, "case")


def test_run_deck_returns_output(tmp_path):
    deck = ("* rc\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n"
            + benchlib.control_block("op", "let mid = v(b)", "print mid") + ".end\n")
    output = benchlib.run_deck(deck, "rc", tmp_path)
    assert benchlib.parse_figures(output, ["mid"])["mid"] == pytest.approx(0.75)
    assert (tmp_path / "rc.log").read_text() == output


def test_run_deck_bounded_transient_stalls(tmp_path):
    deck = ("* rc\nV1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nR1 a b 1k\nC1 b 0 1p\n"
            + benchlib.control_block("stop after 30", "tran 10p 20n",
                                     "let sim_end = time[length(time) - 1]", "print sim_end")
            + ".end\n")
    with pytest.raises(benchlib.BenchError, match="stall"):
        benchlib.run_deck(deck, "stall", tmp_path)


def test_run_deck_with_garbled_deck_is_an_error(tmp_path):
    deck = "* garbled\nV1 a 0 1\nX1 a b no_such_cell\n" + benchlib.control_block("op") + ".end\n"
    with pytest.raises(benchlib.BenchError, match="garbled.sp"):
        benchlib.run_deck(deck, "garbled", tmp_path)


def test_run_deck_without_ngspice_is_an_error(tmp_path):
    with pytest.raises(benchlib.BenchError, match="cannot start"):
        benchlib.run_deck("* empty\n.end\n", "empty", tmp_path, ngspice=str(tmp_path / "none"))


#------------------------------------------------------------------------------
# Data files and environment
#------------------------------------------------------------------------------

def test_columns_are_read(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text(" 0.0e+00  1.5e+00\n 1.0e-03  1.4e+00\n")
    assert benchlib.read_columns(path, 2) == [[0.0, 1.5], [0.001, 1.4]]


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    ("0.0 1.5\n0.001\n", "expected 2 columns"),
    ("0.0 1.5\n0.001 garbled\n", "not a number"),
])
def test_garbled_columns_are_an_error(tmp_path, text, message):
    path = tmp_path / "curve.txt"
    path.write_text(text)
    with pytest.raises(benchlib.BenchError, match=message):
        benchlib.read_columns(path, 2)


def test_missing_data_file_is_an_error(tmp_path):
    with pytest.raises(benchlib.BenchError, match="no data file"):
        benchlib.read_columns(tmp_path / "curve.txt", 2)


def full_environment(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25",
            "SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_PROCESS": "tt"}


def test_environment_is_read(tmp_path):
    environment = benchlib.environment(full_environment(tmp_path))
    assert environment.vdd == 1.8
    assert environment.corner == "tt_025C_1v80"
    assert environment.directory.is_dir()


@pytest.mark.parametrize("name", ENVIRONMENT_NAMES)
def test_missing_environment_variable_is_an_error(tmp_path, name):
    variables = full_environment(tmp_path)
    del variables[name]
    with pytest.raises(benchlib.BenchError, match=name):
        benchlib.environment(variables)


def test_garbled_supply_is_an_error(tmp_path):
    variables = full_environment(tmp_path)
    variables["SIGNOFF_VDD"] = "1v8"
    with pytest.raises(benchlib.BenchError, match="SIGNOFF_VDD"):
        benchlib.environment(variables)


def test_missing_netlist_file_is_an_error(tmp_path):
    variables = full_environment(tmp_path)
    variables["SIGNOFF_NETLIST"] = str(tmp_path / "absent.spice")
    with pytest.raises(benchlib.BenchError, match="absent.spice"):
        benchlib.environment(variables)


def test_bench_outside_signoff_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(["python3", "bench/transfer.py", "aqs_pd2nw_inv_1"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


#------------------------------------------------------------------------------
# Netlists
#------------------------------------------------------------------------------

SUBCKT = """.subckt aqs_pd2nw_inv_1 A ACLKN ACLKP VGND
+ VNB VPWR Y
XD1 DP Y sky130_fd_pr__diode_pd2nw_05v5 area=1.2 perim=5.2
XD2 Y DN sky130_fd_pr__diode_pd2nw_05v5
+ area=0.4624 perim=2.72 m=2
.ends aqs_pd2nw_inv_1
"""


def test_ports_are_read_across_continuations():
    assert benchlib.subckt_ports(SUBCKT, "aqs_pd2nw_inv_1") == ["A", "ACLKN", "ACLKP", "VGND", "VNB", "VPWR", "Y"]


def test_missing_subcircuit_is_an_error():
    with pytest.raises(benchlib.BenchError, match="no subcircuit aqs_inv_2"):
        benchlib.subckt_ports(SUBCKT, "aqs_inv_2")


def test_instance_follows_netlist_port_order():
    line = benchlib.instance("DUT", "cell", ["Y", "A", "VNB"], {"A": "in", "Y": "out", "VNB": "0", "VPB": "vpwr"})
    assert line == "XDUT out in 0 cell"


def test_unconnected_port_is_an_error():
    with pytest.raises(benchlib.BenchError, match="VPB"):
        benchlib.instance("DUT", "cell", ["A", "VPB"], {"A": "in"})


def test_pnp_takes_each_junction_place():
    text, count = benchlib.replace_pd2nw_with_pnp(SUBCKT)
    assert count == 2
    lines = text.splitlines()
    assert "XD1 VNB Y DP sky130_fd_pr__pnp_05v5_W0p68L0p68 m=2.59516" in lines
    assert "XD2 VNB DN Y sky130_fd_pr__pnp_05v5_W0p68L0p68 m=2" in lines
    assert "diode_pd2nw" not in text


def test_pnp_of_the_project_cell():
    text, count = benchlib.replace_pd2nw_with_pnp((ROOT / "cells" / "aqs_pd2nw_inv_1.spice").read_text())
    assert count == 2
    assert benchlib.subckt_ports(text, "aqs_pd2nw_inv_1") == ["A", "ACLKN", "ACLKP", "VGND", "VNB", "VPWR", "Y"]


@pytest.mark.parametrize("text, message", [
    (".subckt c A VNB\nR1 A VNB 1k\n.ends\n", "no sky130_fd_pr__diode_pd2nw_05v5 instance"),
    (".subckt c A VNB\nXD1 A VNB sky130_fd_pr__diode_pd2nw_05v5 perim=1\n.ends\n", "no area"),
    (".subckt c A VNB\nXD1 A VNB sky130_fd_pr__diode_pd2nw_05v5 area=big\n.ends\n", "area"),
    (".subckt c A VNB\nXD1 A VNB sky130_fd_pr__diode_pd2nw_05v5 area=0\n.ends\n", "no positive area"),
    (".subckt c A Y\nXD1 A Y sky130_fd_pr__diode_pd2nw_05v5 area=1\n.ends\n", "no port VNB"),
    (".subckt c A VNB\nD1 A VNB sky130_fd_pr__diode_pd2nw_05v5 area=1\n.ends\n", "cannot read"),
    ("XD1 A VNB sky130_fd_pr__diode_pd2nw_05v5 area=1\n", "outside a subcircuit"),
])
def test_unreadable_junction_is_an_error(text, message):
    with pytest.raises(benchlib.BenchError, match=message):
        benchlib.replace_pd2nw_with_pnp(text)


def test_error_names_the_netlist_line_after_continuations():
    text = ".subckt c A\n+ VNB\nXD1 A VNB\n+ sky130_fd_pr__diode_pd2nw_05v5 perim=1\n.ends\n"
    with pytest.raises(benchlib.BenchError, match="line 3: pd2nw instance has no area"):
        benchlib.replace_pd2nw_with_pnp(text)


def test_pnp_multiplier_scales_the_emitter_current(tmp_path, tt_corner, monkeypatch):
    deck = "\n".join([
        "* pnp multiplier",
        f".include {tt_corner['SIGNOFF_HEADER']}",
        "VE1 e1 0 0.7",
        "VE2 e2 0 0.7",
        "XQ1 0 0 e1 sky130_fd_pr__pnp_05v5_W0p68L0p68",
        "XQ2 0 0 e2 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=2.59516",
        benchlib.control_block("op", "let ratio = i(VE2) / i(VE1)", "print ratio"),
        ".end"])
    monkeypatch.setenv("SPICE_USERINIT_DIR", tt_corner["SPICE_USERINIT_DIR"])
    output = benchlib.run_deck(deck, "pnp", tmp_path)
    assert benchlib.parse_figures(output, ["ratio"])["ratio"] == pytest.approx(2.59516, rel=1e-3)


#------------------------------------------------------------------------------
# Island junctions
#------------------------------------------------------------------------------

def test_islands_of_a_missing_gds_are_an_error(tmp_path):
    text = (ROOT / "tests" / "cases" / "islands" / "aqs_pd2nw_inv_1.spice").read_text()
    with pytest.raises(benchlib.BenchError, match="island junctions from"):
        benchlib.with_islands(text, tmp_path / "none.gds", "tt")


def test_bench_netlist_without_islands_is_the_given_one(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt c A VNB\n.ends\n")
    environment = benchlib.Environment(directory=tmp_path, header=netlist, netlist=netlist, vdd=1.8,
                                       temp=25, corner="tt_025C_1v80", process="tt")
    assert benchlib.bench_netlist(environment, "c", None) == (netlist, ".subckt c A VNB\n.ends\n")


def test_printed_figures_takes_every_number_line():
    text = "Circuit: deck\nrise_ps = 1136.15\nnote without a value\nrise_ps = 1140\nmargin_mv   = -3.5e1\n"
    assert benchlib.printed_figures(text) == {"rise_ps": 1140.0, "margin_mv": -35.0}


def test_printed_figure_that_is_no_number_fails():
    with pytest.raises(benchlib.BenchError, match="rise_ps: 'nan' is not a finite number"):
        benchlib.printed_figures("rise_ps = nan\n")
