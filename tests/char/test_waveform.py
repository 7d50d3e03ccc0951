#------------------------------------------------------------------------------
# test_waveform.py     Committed driver waveform against a fresh run
#------------------------------------------------------------------------------

from pathlib import Path

import pytest

import benchlib
import configuration
import waveform

ROOT    = Path(__file__).resolve().parents[2]
CONFIG  = ROOT / "signoff" / "aqs.toml"
NETLIST = ROOT / "build" / "extracted" / "aqs_inv_1.spice"


def test_shares_times_by_hand():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 0.0, 1.0, 1.0]
    found = waveform.shares_times(times, values, 0.2, 0.7)
    # a straight edge from 1 s to 2 s passes 0.2 V at 1.2 s and 0.7 V at 1.7 s
    assert found == pytest.approx([0.05 * index for index in range(11)])


def test_edge_that_stops_short_fails():
    with pytest.raises(benchlib.BenchError, match="does not rise"):
        waveform.shares_times([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 0.6, 0.6], 0.2, 0.7)


def test_toml_line():
    line = waveform.toml_line([index * 1e-10 for index in range(11)])
    assert line.startswith("waveform = [[0.0000, 0], [0.1000, 0.1],")
    assert line.endswith("[1.0000, 1]]")


def test_committed_waveform_is_the_measured_edge(tmp_path):
    measured = waveform.measure(CONFIG, NETLIST, tmp_path)
    times, shares = configuration.waveform(configuration.read(CONFIG))
    assert shares == pytest.approx(waveform.SHARES)
    assert [time * 1e-9 for time in times] == pytest.approx(measured, abs=1e-13, rel=0.01)
