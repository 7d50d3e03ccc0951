#------------------------------------------------------------------------------
# test_function.py     Logic of the slice on the kit's and the library's models
#------------------------------------------------------------------------------

import subprocess

import pytest

from block_paths import CASES, KIT, ROOT

MODELS = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", str(KIT / "verilog" / "primitives.v"), str(KIT / "verilog" / "sky130_fd_sc_hd.v"),
          *[str(ROOT / "cells" / f"{cell}.v") for cell in ("aqs_inv_1", "aqs_xor2_1", "aqs_xnor2_1")]]


def simulate(tmp_path, netlist):
    program = tmp_path / "slice.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), *MODELS, str(netlist), str(CASES / "slice_tb.v")],
                              capture_output=True, text=True, timeout=300)
    assert compiled.returncode == 0, compiled.stderr[-2000:]
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr[-2000:]
    return run.stdout


def test_slice_logic(tmp_path):
    assert "PASS 16 steps" in simulate(tmp_path, ROOT / "block" / "aqs_slice.v")


def test_a_broken_chain_fails(tmp_path):
    netlist = tmp_path / "broken.v"
    text = (ROOT / "block" / "aqs_slice.v").read_text()
    netlist.write_text(text.replace(".A(chain[4]), .Y(chain[5])", ".A(chain[3]), .Y(chain[5])"))
    output = simulate(tmp_path, netlist)
    assert "FAIL" in output and "PASS" not in output


def test_a_swapped_parity_output_fails(tmp_path):
    netlist = tmp_path / "swapped.v"
    text = (ROOT / "block" / "aqs_slice.v").read_text()
    netlist.write_text(text.replace(".A(par[0]), .Y(y_par[0])", ".A(par[1]), .Y(y_par[0])"))
    output = simulate(tmp_path, netlist)
    assert "FAIL" in output and "PASS" not in output
