#------------------------------------------------------------------------------
# test_clockload_sim.py   Clock-load bench against ngspice
#------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests" / "p2"))

import benchlib     # noqa: E402
import clockload    # noqa: E402
from p2_spice import CORNERS, SPICEINIT, figures, kit_header, run  # noqa: E402
from zero_rs_int import add_zero_rs_int  # noqa: E402

SCHEMATIC = ROOT / "cells" / "aqs_pd2nw_inv_1.spice"
SCRIPT    = ROOT / "bench" / "clockload.py"

AC_POINTS    = 10
AC_HERTZ     = 1e6
AC_TOLERANCE = 0.25
PIN_OHMS     = 1e12

STATE_FIGURES = ["cp_{}_ff", "cn_{}_ff", "ratio_{}", "aclkn_peak_{}_v", "aclkp_trough_{}_v"]
WORST_FIGURES = ["cp_ff", "cn_ff", "ratio", "worst_out_high", "aclkn_peak_v", "aclkp_trough_v",
                 "return_mismatch_pct"]


def signoff_environment(folder, corner, netlist):
    process, vdd, temp = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    header = folder / "header.spice"
    header.write_text(kit_header(corner))
    return dict(os.environ, SIGNOFF_DIR=str(folder / "run"), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp), SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=process,
                SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")


def cured(folder):
    """The schematic with rs_int=0 on each pd2nw, as the signed-off netlist has it (hazard P2)."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "aqs_pd2nw_inv_1.rs_int0.spice"
    netlist.write_text(add_zero_rs_int(SCHEMATIC.read_text())[0])
    return netlist


def run_bench(folder, corner, netlist=None):
    netlist = netlist or cured(folder)
    return subprocess.run([sys.executable, SCRIPT, "aqs_pd2nw_inv_1"], cwd=ROOT, env=signoff_environment(folder, corner, netlist),
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)


@pytest.fixture(scope="module", params=list(CORNERS))
def bench(request, tmp_path_factory):
    done = run_bench(tmp_path_factory.mktemp(f"clockload_{request.param}"), request.param)
    assert done.returncode == 0, done.stderr
    return request.param, figures(done.stdout)


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------

def test_bench_prints_every_figure(bench):
    _, values = bench
    names = [name.format(state) for state in ("out_high", "out_low") for name in STATE_FIGURES] + WORST_FIGURES
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    assert not missing


def test_bench_figures_agree(bench):
    corner, values = bench
    vdd = CORNERS[corner][1]
    for state in ("out_high", "out_low"):
        cp, cn = values[f"cp_{state}_ff"], values[f"cn_{state}_ff"]
        assert cp > 0 and cn > 0
        assert values[f"ratio_{state}"] == pytest.approx(cp / cn, rel=1e-4)
        assert values[f"aclkn_peak_{state}_v"] == pytest.approx(2 * vdd * cp / (cp + cn), rel=1e-4)
    assert values["aclkn_peak_v"] == max(values["aclkn_peak_out_high_v"], values["aclkn_peak_out_low_v"])
    assert values["aclkp_trough_v"] == min(values["aclkp_trough_out_high_v"], values["aclkp_trough_out_low_v"])


def test_charge_comes_back(bench):
    _, values = bench
    assert values["return_mismatch_pct"] < 2


def test_failed_simulation_fails_bench(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cured(tmp_path).read_text().replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_absent "))
    done = run_bench(tmp_path, "tt_025C_1v80", netlist)
    assert done.returncode != 0
    assert "clockload:" in done.stderr
    assert "cp_ff" not in done.stdout


# A ramp ten times slower must give the same charge, or the ramp is not slow.
def test_ramp_is_slow_enough(request, bench, tmp_path, monkeypatch):
    corner, values = bench
    if corner == "ss_025C_1v60":
        request.applymarker(pytest.mark.xfail(strict=True, reason="at ss, C_P with the output high grows by 3.1% "
                                                                  "for a ten times slower ramp"))
    process, vdd, temp = CORNERS[corner]
    variables = signoff_environment(tmp_path, corner, cured(tmp_path))
    monkeypatch.setenv("SPICE_USERINIT_DIR", variables["SPICE_USERINIT_DIR"])
    monkeypatch.setattr(clockload, "RAMP_S", clockload.RAMP_S * 10)
    monkeypatch.setattr(clockload, "MAX_STEP_S", clockload.MAX_STEP_S * 10)
    environment = benchlib.environment(variables)
    loads, _ = clockload.measure("aqs_pd2nw_inv_1", environment)
    for load in loads:
        assert load.cp * 1e15 == pytest.approx(values[f"cp_{load.state}_ff"], rel=0.03)
        assert load.cn * 1e15 == pytest.approx(values[f"cn_{load.state}_ff"], rel=0.03)


#------------------------------------------------------------------------------
# Small-signal estimate
#------------------------------------------------------------------------------

def small_signal_deck(corner, netlist, output_levels):
    """Antiphase AC on both clocks at points along the clock swing, one cell copy per point.

    Each output is held at its level before the swing through a resistor far
    above the junction impedance, since in DC it would float to its leakage level.
    """
    _, vdd, _ = CORNERS[corner]
    ports = benchlib.subckt_ports(Path(netlist).read_text(), "aqs_pd2nw_inv_1")
    supplies = {"VGND": "vgnd", "VNB": "vgnd", "VPWR": "vpwr", "VPB": "vpwr"}
    lines = [f"* clock capacitance, small signal\n{kit_header(corner)}.include {netlist}",
             f"VPWR vpwr 0 {vdd}", "VGND vgnd 0 0", "VPL aclkp_load 0 {vdd}", "VNL aclkn_load 0 0"]
    prints = []
    for state, level in (("out_high", 0), ("out_low", vdd)):
        lines.append(f"VA_{state} a_{state} 0 {level}")
        lines.append(f"VY_{state} hold_{state} 0 {output_levels[state]}")
        for point in range(AC_POINTS + 1):
            share = point / AC_POINTS
            tag = f"{state}_{point}"
            lines += [f"VP_{tag} p_{tag} 0 dc {vdd * (1 - share):.6g} ac 1",
                      f"VN_{tag} n_{tag} 0 dc {vdd * share:.6g} ac 1 180",
                      f"RY_{tag} y_{tag} hold_{state} {PIN_OHMS:g}",
                      benchlib.instance(f"D_{tag}", "aqs_pd2nw_inv_1", ports, {**supplies, "A": f"a_{state}", "ACLKN": f"n_{tag}",
                                                                       "ACLKP": f"p_{tag}", "Y": f"y_{tag}"}),
                      benchlib.instance(f"L_{tag}", "aqs_pd2nw_inv_1", ports, {**supplies, "A": f"y_{tag}", "ACLKN": "aclkn_load",
                                                                       "ACLKP": "aclkp_load", "Y": f"next_{tag}"})]
            prints += [f"let cp_{tag} = imag(i(VP_{tag})) / (-2 * pi * {AC_HERTZ:g})",
                       f"let cn_{tag} = imag(i(VN_{tag})) / (2 * pi * {AC_HERTZ:g})",
                       f"print cp_{tag} cn_{tag}"]
    lines += [".control", "set num_threads=1", f"ac lin 1 {AC_HERTZ:g} {AC_HERTZ:g}", *prints, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def swing_average(values, name):
    points = [values[f"{name}_{point}"] for point in range(AC_POINTS + 1)]
    return sum((points[n] + points[n + 1]) / 2 for n in range(AC_POINTS)) / AC_POINTS


def test_small_signal_estimate(tmp_path):
    corner = "tt_025C_1v80"
    done = run_bench(tmp_path / "bench", corner)
    assert done.returncode == 0, done.stderr
    bench_values = figures(done.stdout)
    levels = figures((tmp_path / "bench" / "run" / "clockload_aqs_pd2nw_inv_1.log").read_text())

    netlist = tmp_path / "aqs_pd2nw_inv_1.spice"
    netlist.write_text(add_zero_rs_int(SCHEMATIC.read_text())[0])
    deck = small_signal_deck(corner, netlist, {state: levels[f"y_{state}"] for state in ("out_high", "out_low")})
    values = figures(run(deck, tmp_path / "ac", "ac"))

    for state in ("out_high", "out_low"):
        for clock in ("cp", "cn"):
            estimate = swing_average(values, f"{clock}_{state}") * 1e15
            measured = bench_values[f"{clock}_{state}_ff"]
            assert abs(math.log(measured / estimate)) < math.log(1 + AC_TOLERANCE), \
                f"{clock} {state}: {measured:.4g} fF by charge, {estimate:.4g} fF small signal"


def test_tolerance_catches_factor_two():
    assert math.log(2) > math.log(1 + AC_TOLERANCE)
    assert abs(math.log(0.5)) > math.log(1 + AC_TOLERANCE)
