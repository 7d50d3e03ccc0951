#------------------------------------------------------------------------------
# test_kit_inv.py      Kit inverter bench at the reference load
#------------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

import benchlib
import configuration
import kit_inv

ROOT   = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "aqs.toml"
NAMES  = ["load_ff", "rise_ps", "fall_ps", "energy_fj", "load_cv2_fj", "leakage_a_low_nw", "leakage_a_high_nw"]


def corners():
    return configuration.corners(configuration.read(CONFIG))


def test_load_is_four_inputs_by_hand(tmp_path, monkeypatch):
    lib = tmp_path / "x.lib"
    lib.write_text('library (x) { cell (aqs_inv_1) { pin (A) { direction : input; rise_capacitance : 0.009; '
                   'fall_capacitance : 0.0095; } } }')
    config = tmp_path / "x.toml"
    config.write_text(f'[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\nlib = ["{lib}"]\n')
    assert kit_inv.reference_load(config, "aqs_inv_1", "tt") == pytest.approx(38e-15)


def test_corner_without_liberty_fails(tmp_path):
    config = tmp_path / "x.toml"
    config.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
    with pytest.raises(benchlib.BenchError, match="no Liberty"):
        kit_inv.reference_load(config, "aqs_inv_1", "tt")


@pytest.mark.parametrize("corner", corners(), ids=lambda corner: corner.name)
def test_kit_inverter_at_the_reference_load(tmp_path, corner):
    header = configuration.prepare(tmp_path, configuration.read(CONFIG), corner)
    # The bench simulates kit cells only, so any file stands in for the netlist.
    environment = configuration.bench_variables(tmp_path, header, header, corner)
    result = subprocess.run(["python3", "bench/kit_inv.py", str(CONFIG), "aqs_inv_1"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = benchlib.parse_figures(result.stdout, NAMES)

    # the bench prints six significant digits
    assert figures["load_ff"] == float(f"{kit_inv.reference_load(CONFIG, 'aqs_inv_1', corner.name) * 1e15:.6g}")
    assert figures["load_cv2_fj"] == pytest.approx(figures["load_ff"] * corner.vdd ** 2, rel=1e-4)
    # A full-swing cycle draws C VDD^2 and a little more.
    assert figures["load_cv2_fj"] < figures["energy_fj"] < 1.2 * figures["load_cv2_fj"]
    assert 0 < figures["fall_ps"] < figures["rise_ps"]
    assert figures["leakage_a_low_nw"] > 0 and figures["leakage_a_high_nw"] > 0
