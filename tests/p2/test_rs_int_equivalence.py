#------------------------------------------------------------------------------
# test_rs_int_equivalence.py   One pd2nw junction with and without rs_int
#------------------------------------------------------------------------------

import pytest

from p2_spice import figure, kit_header, run

TOLERANCE   = 1e-3
FORWARD_V   = [0.5, 0.6, 0.7]
SAMPLES_NS  = [1.5, 1.8, 2.2, 3.0, 6.0, 11.0, 12.2, 12.5, 12.8]
SERIES_OHMS = 10e3
STOP_S      = 30e-9
JUNCTION    = "area=0.16 perim=1.6"
DEVICE      = "@d.x1.dsky130_fd_pr__diode_pd2nw_05v5[id]"

EDGE    = "integration error on the falling edge is over 0.1% at default tolerances and moves both runs"
CURRENT = "kit rs_int puts a KCL error of some ten nA on the terminal current, as in DC"

TRANSIENT_MISSES = {
    ("tt_025C_1v80", 12.8, "anode"):   EDGE,
    ("tt_025C_1v80", 12.8, "current"): EDGE,
    ("ss_025C_1v60", 12.8, "current"): EDGE,
    ("ss_025C_1v60", 1.5,  "current"): CURRENT,
    ("ss_025C_1v60", 12.5, "current"): CURRENT,
}


def agree(first, second):
    return abs(first - second) <= TOLERANCE * max(abs(first), abs(second))


def dc_deck(corner, rs_int):
    extra = " rs_int=0" if rs_int == "zero" else ""
    sweeps = "\n".join(f"alter V1 {volts}\nop\nlet terminal_{n} = -i(V1)\nlet junction_{n} = {DEVICE}\n"
                       f"print terminal_{n} junction_{n}" for n, volts in enumerate(FORWARD_V))
    return (f"* pd2nw junction, DC\n{kit_header(corner)}"
            f"V1 a 0 {FORWARD_V[0]}\nX1 a 0 sky130_fd_pr__diode_pd2nw_05v5 {JUNCTION}{extra}\n"
            f".control\nset num_threads=1\n{sweeps}\n.endc\n.end\n")


def transient_deck(corner, rs_int):
    extra = " rs_int=0" if rs_int == "zero" else ""
    samples = "\n".join(f"meas tran va_{n} find v(a) at={time}n\nmeas tran vs_{n} find v(s) at={time}n"
                        for n, time in enumerate(SAMPLES_NS))
    return (f"* pd2nw junction and resistor, transient\n{kit_header(corner)}"
            f"V1 s 0 pulse(0 {{vdd}} 1n 1n 1n 10n 40n)\nR1 s a {SERIES_OHMS:g}\n"
            f"X1 a 0 sky130_fd_pr__diode_pd2nw_05v5 {JUNCTION}{extra}\n"
            f".control\nset num_threads=1\nstop after 20000\ntran 10p 30n\n"
            f"let end_time = time[length(time)-1]\nprint end_time\n{samples}\n.endc\n.end\n")


@pytest.fixture(scope="module", params=["tt_025C_1v80", "ss_025C_1v60"])
def dc_logs(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"dc_{request.param}")
    return {rs_int: run(dc_deck(request.param, rs_int), folder / rs_int, "dc") for rs_int in ("kit", "zero")}


@pytest.fixture(scope="module", params=["tt_025C_1v80", "ss_025C_1v60"])
def transient_logs(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"tran_{request.param}")
    return {rs_int: run(transient_deck(request.param, rs_int), folder / rs_int, "tran") for rs_int in ("kit", "zero")}


#------------------------------------------------------------------------------
# DC
#------------------------------------------------------------------------------

@pytest.mark.parametrize("index", range(len(FORWARD_V)), ids=[f"{volts}V" for volts in FORWARD_V])
def test_junction_current_agrees(dc_logs, index):
    kit, zero = (figure(dc_logs[rs_int], f"junction_{index}") for rs_int in ("kit", "zero"))
    assert kit > 0 and agree(kit, zero), f"{kit:.6g} A against {zero:.6g} A"


# The terminal current of the kit's junction reads in steps of 2**-25 A
# (about 30 nA): one ulp of the anode voltage across the few-nano-ohm rs_int.
# This is the same error that keeps the transient from converging.
@pytest.mark.xfail(strict=True, reason="kit rs_int quantizes the terminal current to about 30 nA")
@pytest.mark.parametrize("index", range(len(FORWARD_V)), ids=[f"{volts}V" for volts in FORWARD_V])
def test_terminal_current_agrees(dc_logs, index):
    kit, zero = (figure(dc_logs[rs_int], f"terminal_{index}") for rs_int in ("kit", "zero"))
    assert agree(kit, zero), f"{kit:.6g} A against {zero:.6g} A"


def test_zero_rs_int_terminal_matches_junction(dc_logs):
    for index in range(len(FORWARD_V)):
        terminal, junction = (figure(dc_logs["zero"], f"{what}_{index}") for what in ("terminal", "junction"))
        assert agree(terminal, junction)


#------------------------------------------------------------------------------
# Transient
#------------------------------------------------------------------------------

def test_kit_transient_converges(transient_logs):
    assert figure(transient_logs["kit"], "end_time") >= STOP_S * (1 - 1e-9)
    assert figure(transient_logs["zero"], "end_time") >= STOP_S * (1 - 1e-9)


@pytest.mark.parametrize("quantity", ["anode", "current"])
@pytest.mark.parametrize("index", range(len(SAMPLES_NS)), ids=[f"{time}ns" for time in SAMPLES_NS])
def test_transient_agrees(request, transient_logs, index, quantity):
    corner = request.node.callspec.params["transient_logs"]
    if reason := TRANSIENT_MISSES.get((corner, SAMPLES_NS[index], quantity)):
        request.applymarker(pytest.mark.xfail(strict=True, reason=reason))
    kit, zero = transient_logs["kit"], transient_logs["zero"]
    if quantity == "anode":
        values = [figure(log, f"va_{index}") for log in (kit, zero)]
    else:
        values = [(figure(log, f"vs_{index}") - figure(log, f"va_{index}")) / SERIES_OHMS for log in (kit, zero)]
    assert agree(*values), f"{quantity} {values[0]:.7g} against {values[1]:.7g}"


#------------------------------------------------------------------------------
# Comparison
#------------------------------------------------------------------------------

def test_agree_limit():
    assert agree(1.0, 1.001)
    assert agree(1.001, 1.0)
    assert not agree(1.0, 1.0011)
    assert not agree(1.0011, 1.0)
    assert not agree(0.0, 1e-9)
