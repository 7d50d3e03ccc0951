#------------------------------------------------------------------------------
# test_balance.py      Tests of the balance bench
#------------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

import balance
import benchlib

ROOT = Path(__file__).resolve().parents[2]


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
# Deck
#------------------------------------------------------------------------------

def test_deck_has_driver_dut_and_four_loads_per_edge(tt_corner, cell_netlist):
    environment = benchlib.environment({**tt_corner, "SIGNOFF_NETLIST": str(cell_netlist)})
    ports = benchlib.subckt_ports(cell_netlist.read_text(), "aqs_pd2nw_inv_1")
    deck = balance.build_deck("aqs_pd2nw_inv_1", ports, environment, cell_netlist, 1.8)
    for tag in ("rise", "fall"):
        assert f"XDRV_{tag} src_{tag} aclkn aclkp vgnd vnb vpwr in_{tag} aqs_pd2nw_inv_1" in deck
        assert f"XDUT_{tag} in_{tag} aclkn aclkp vgnd vnb vpwr out_{tag} aqs_pd2nw_inv_1" in deck
        assert deck.count(f"aqs_pd2nw_inv_1\n") >= 6
        assert f"XLOAD4_{tag} out_{tag}" in deck and f"XLOAD5_{tag}" not in deck
    assert "uic" not in deck and ".ic" not in deck
    assert "val=0.9" in deck
    assert "stop after" in deck


#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------

def test_printed_mismatch_follows_printed_delays(tt_corner, cell_netlist):
    environment = {**tt_corner, "SIGNOFF_NETLIST": str(cell_netlist)}
    result = subprocess.run(["python3", "bench/balance.py", "aqs_pd2nw_inv_1"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = benchlib.parse_figures(result.stdout, ["rise_ps", "fall_ps", "mismatch_pct"])
    assert figures["rise_ps"] > 0 and figures["fall_ps"] > 0
    expected = balance.mismatch_pct(figures["rise_ps"], figures["fall_ps"])
    assert figures["mismatch_pct"] == pytest.approx(expected, rel=1e-4)
