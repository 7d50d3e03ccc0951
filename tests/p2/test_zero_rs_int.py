#------------------------------------------------------------------------------
# test_zero_rs_int.py  rs_int rewrite of extracted netlists
#------------------------------------------------------------------------------

import subprocess
import sys

import pytest

from p2_spice import CASES, ROOT, figure, kit_header, run

sys.path.insert(0, str(ROOT / "bench"))

from zero_rs_int import NetlistError, add_zero_rs_int, main  # noqa: E402

EXTRACTED = CASES / "extracted_aqs_pd2nw_inv_1.spice"
SCRIPT    = ROOT / "bench" / "zero_rs_int.py"


def wrap(*lines):
    return "\n".join([".subckt cell A Y", *lines, ".ends cell", ""])


def changed(before, after):
    return [(old, new) for old, new in zip(before.splitlines(), after.splitlines()) if old != new]


#------------------------------------------------------------------------------
# Rewrite
#------------------------------------------------------------------------------

def test_extracted_form_gets_zero_on_each_junction():
    text = EXTRACTED.read_text()
    rewritten, count = add_zero_rs_int(text)
    assert count == 2
    assert len(rewritten.splitlines()) == len(text.splitlines())
    assert changed(text, rewritten) == [
        ("XD1 DP Y sky130_fd_pr__diode_pd2nw_05v5 area=0.16 perim=1.6",
         "XD1 DP Y sky130_fd_pr__diode_pd2nw_05v5 area=0.16 perim=1.6 rs_int=0"),
        ("XD2 Y DN sky130_fd_pr__diode_pd2nw_05v5 area=0.16 perim=1.6",
         "XD2 Y DN sky130_fd_pr__diode_pd2nw_05v5 area=0.16 perim=1.6 rs_int=0"),
    ]


def test_rewrite_twice_changes_nothing():
    once, _ = add_zero_rs_int(EXTRACTED.read_text())
    twice, count = add_zero_rs_int(once)
    assert twice == once and count == 2


def test_other_pd2nw_devices_untouched():
    text = wrap("XD1 A Y sky130_fd_pr__diode_pd2nw_05v5 area=1 perim=4",
                "XD2 A Y sky130_fd_pr__diode_pd2nw_05v5_hvt area=1 perim=4",
                "XD3 A Y sky130_fd_pr__diode_pd2nw_05v5_esd area=1 perim=4",
                "XD4 A Y sky130_fd_pr__diode_pd2nw_11v0 area=1 perim=4")
    rewritten, count = add_zero_rs_int(text)
    assert count == 1
    assert changed(text, rewritten) == [("XD1 A Y sky130_fd_pr__diode_pd2nw_05v5 area=1 perim=4",
                                         "XD1 A Y sky130_fd_pr__diode_pd2nw_05v5 area=1 perim=4 rs_int=0")]


def test_model_name_in_any_case():
    rewritten, count = add_zero_rs_int(wrap("xd1 A Y SKY130_FD_PR__DIODE_PD2NW_05V5 AREA=1 PERIM=4"))
    assert count == 1 and "PERIM=4 rs_int=0" in rewritten


def test_continuation_lines():
    text = wrap("XD1 A Y", "+ sky130_fd_pr__diode_pd2nw_05v5", "+ area=1", "+ perim=4", "XD2 Y A sky130_fd_pr__diode_pd2nw_05v5",
                "+ area = 1 perim = 4")
    rewritten, count = add_zero_rs_int(text)
    assert count == 2
    assert changed(text, rewritten) == [("+ perim=4", "+ perim=4 rs_int=0"),
                                        ("+ area = 1 perim = 4", "+ area = 1 perim = 4 rs_int=0")]


def test_inline_comment_stays_last():
    rewritten, _ = add_zero_rs_int(wrap("XD1 A Y sky130_fd_pr__diode_pd2nw_05v5 area=1 perim=4 $ island 1"))
    assert "perim=4 rs_int=0 $ island 1" in rewritten


def test_line_endings_kept():
    text = wrap("XD1 A Y sky130_fd_pr__diode_pd2nw_05v5 area=1 perim=4").replace("\n", "\r\n")
    rewritten, _ = add_zero_rs_int(text)
    assert rewritten == text.replace("perim=4\r\n", "perim=4 rs_int=0\r\n")


@pytest.mark.parametrize("value", ["0", "0.0", "{0}", "{0*1e-12}", "'0'", "0p"])
def test_instance_with_zero_rs_int_kept(value):
    text = wrap(f"XD1 A Y sky130_fd_pr__diode_pd2nw_05v5 area=1 perim=4 rs_int={value}",
                "XD2 Y A sky130_fd_pr__diode_pd2nw_05v5 area=1 perim=4")
    rewritten, count = add_zero_rs_int(text)
    assert count == 2
    assert changed(text, rewritten) == [("XD2 Y A sky130_fd_pr__diode_pd2nw_05v5 area=1 perim=4",
                                         "XD2 Y A sky130_fd_pr__diode_pd2nw_05v5 area=1 perim=4 rs_int=0")]


@pytest.mark.parametrize("value", ["600e-12", "{600*1e-12}", "1", "0.5", "{rs}"])
def test_instance_with_other_rs_int_refused(value):
    with pytest.raises(NetlistError, match="already sets rs_int"):
        add_zero_rs_int(wrap(f"XD1 A Y sky130_fd_pr__diode_pd2nw_05v5 area=1 perim=4 rs_int={value}"))


def test_rs_int_on_continuation_line_found():
    with pytest.raises(NetlistError, match="already sets rs_int"):
        add_zero_rs_int(wrap("XD1 A Y sky130_fd_pr__diode_pd2nw_05v5 area=1", "+ perim=4 RS_INT = 1e-9"))


#------------------------------------------------------------------------------
# Refused inputs
#------------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    (wrap("XD1 A sky130_fd_pr__diode_pd2nw_05v5 area=1 perim=4"),     "cannot read pd2nw instance"),
    (wrap("XD1 A Y Z sky130_fd_pr__diode_pd2nw_05v5 area=1 perim=4"), "cannot read pd2nw instance"),
    (wrap("XD1 A Y sky130_fd_pr__diode_pd2nw_05v5 area= perim=4"),     "garbled parameter"),
    (wrap("XD1 A Y sky130_fd_pr__diode_pd2nw_05v5 area={1 perim=4"),   "unbalanced brace"),
    (wrap("DD1 A Y sky130_fd_pr__diode_pd2nw_05v5 area=1 perim=4"),    "not a subcircuit instance"),
    ("+ area=1\n" + wrap("XD1 A Y sky130_fd_pr__diode_pd2nw_05v5"),    "continuation"),
    (".subckt cell A Y\nXD1 A Y sky130_fd_pr__diode_pd2nw_05v5\n",     "has no .ends"),
    (wrap("XD1 A Y sky130_fd_pr__diode_pd2nw_05v5") + ".ends\n",       ".ends without .subckt"),
    ("XD1 A Y sky130_fd_pr__diode_pd2nw_05v5 area=1 perim=4\n",        "no .subckt"),
    (wrap("XM1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15"),     "no sky130_fd_pr__diode_pd2nw_05v5 instance"),
    (wrap("XD1 A Y sky130_fd_pr__diode_pd2nw_05v5_hvt area=1"),        "no sky130_fd_pr__diode_pd2nw_05v5 instance"),
    ("",                                                                "no .subckt"),
    ("\x00\x01\x02",                                                    "binary"),
])
def test_garbled_netlist_refused(text, message):
    with pytest.raises(NetlistError, match=message):
        add_zero_rs_int(text)


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def test_command_writes_copy(tmp_path):
    target = tmp_path / "out" / "aqs_pd2nw_inv_1.spice"
    done = subprocess.run([sys.executable, SCRIPT, EXTRACTED, target], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "2 pd2nw instance" in done.stdout
    assert target.read_text() == add_zero_rs_int(EXTRACTED.read_text())[0]


def test_command_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_command_not_text(tmp_path, capsys):
    source = tmp_path / "cell.spice"
    source.write_bytes(b"\xff\xfe\x00garbage")
    assert main([str(source), str(tmp_path / "out.spice")]) == 1
    assert "not a text netlist" in capsys.readouterr().err


def test_command_garbled_writes_nothing(tmp_path, capsys):
    source = tmp_path / "cell.spice"
    source.write_text(wrap("XD1 A sky130_fd_pr__diode_pd2nw_05v5 area=1"))
    assert main([str(source), str(tmp_path / "out.spice")]) == 1
    assert "cannot read pd2nw instance" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_command_refuses_own_source(tmp_path, capsys):
    source = tmp_path / "cell.spice"
    source.write_text(EXTRACTED.read_text())
    assert main([str(source), str(source)]) == 1
    assert "target is the source" in capsys.readouterr().err
    assert source.read_text() == EXTRACTED.read_text()


#------------------------------------------------------------------------------
# Simulation
#------------------------------------------------------------------------------

# The rewritten netlist must run the transient that stalls with the kit's rs_int.
def test_rewritten_cell_runs_transient(tmp_path):
    netlist = tmp_path / "aqs_pd2nw_inv_1.spice"
    netlist.write_text(add_zero_rs_int(EXTRACTED.read_text())[0])
    deck = (f"* extracted form with rs_int 0\n{kit_header('tt_025C_1v80')}.include {netlist}\n"
            "VP aclkp 0 {vdd}\nVN aclkn 0 0\nVPWR vpwr 0 {vdd}\nVGND vgnd 0 0\n"
            "VA a 0 pulse(0 {vdd} 1n 0.5n 0.5n 8n 20n)\nX1 a aclkn aclkp vgnd vgnd vpwr y aqs_pd2nw_inv_1\nC1 y 0 2f\n"
            ".control\nset num_threads=1\nstop after 10000\ntran 20p 40n\nlet end_time = time[length(time)-1]\n"
            "print end_time\nmeas tran y_max max v(y)\nmeas tran y_min min v(y) from=5n\n.endc\n.end\n")
    log = run(deck, tmp_path, "cell")
    assert figure(log, "end_time") >= 40e-9 * (1 - 1e-9)
    assert figure(log, "y_max") > 1.0 and figure(log, "y_min") < 0.8
