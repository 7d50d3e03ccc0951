#------------------------------------------------------------------------------
# test_aqs_inv_1_sizes.py  aqs_inv_1 drawn from the schematic's sizes
#------------------------------------------------------------------------------

import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]
HAND = ROOT / "tests" / "cases" / "layout" / "aqs_inv_1_hand.spice"
GENERATOR = ROOT / "layout" / "aqs_inv_1.py"


def generate(tmp_path, text):
    schematic = tmp_path / "aqs_inv_1.spice"
    schematic.write_text(text)
    gds = tmp_path / "aqs_inv_1.gds"
    result = subprocess.run([sys.executable, str(GENERATOR), "--schematic", str(schematic), "-o", str(gds)],
                            capture_output=True, text=True)
    return result, gds


def gate_widths(gds):
    """Total gate width (nm) by row and gate length."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(layer, datatype):
        return db.Region(top.shapes(layout.find_layer(layer, datatype))).merged()

    gates = region(66, 20) & region(65, 20)
    nwell = region(64, 20)
    totals = defaultdict(int)
    for gate in gates.each():
        box = gate.bbox()
        row = "p" if nwell.interacting(db.Region(box)).count() else "n"
        totals[row, box.width()] += box.height()
    return dict(totals)


# pull-up 9 x 0.89 and D1 5 x 0.8; D2 7 x 0.57 and the pull-down 0.42; the
# capacitors 0.65 each
def test_hand_sizes_drawn_within_half_a_percent(tmp_path):
    result, gds = generate(tmp_path, HAND.read_text())
    assert result.returncode == 0, result.stderr
    assert gate_widths(gds) == {("p", 150): 9 * 890 + 5 * 800, ("n", 150): 7 * 570 + 420, ("n", 4000): 2 * 650}


# pull-up 16 / 0.935 -> 18 x 0.89; D1 and D2 8 -> 9 x 0.89 and 13 x 0.615;
# pull-down 2 um at L = 1 -> 4 x 0.5; capacitors 3 x 4 um and 6 x 2 um
def test_largest_sizes_drawn_within_half_a_percent(tmp_path):
    text = (HAND.read_text().replace("w=8    l=0.15", "w=16   l=0.15").replace("w=4    l=0.15", "w=8    l=0.15")
            .replace("w=0.42 l=0.15", "w=2    l=1").replace("w=0.65 l=4\nXCN", "w=3    l=4\nXCN")
            .replace("ACLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=4", "ACLKN VGND VNB sky130_fd_pr__nfet_01v8 w=6 l=2"))
    result, gds = generate(tmp_path, text)
    assert result.returncode == 0, result.stderr
    assert gate_widths(gds) == {("p", 150): 18 * 890 + 9 * 890, ("n", 150): 13 * 615, ("n", 1000): 4 * 500,
                                ("n", 4000): 5 * 600, ("n", 2000): 10 * 600}


@pytest.mark.parametrize("change, message", [
    (("XD1  Y  Y  DP    VPB sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15\n", ""), "the schematic has no device XD1"),
    (("w=8    l=0.15", "w=eight l=0.15"), "could not convert string to float: 'eight'"),
    (("w=0.42 l=0.15", "w=0.41 l=0.15"), "W = 410 nm splits into no equal fingers of 420 to 655 nm"),
    (("w=0.42 l=0.15", "w=0.42 l=0.1"), "a gate 100 nm long is shorter than the kit's 150 nm"),
])
def test_generator_refuses_missing_or_garbled_sizes(tmp_path, change, message):
    result, gds = generate(tmp_path, HAND.read_text().replace(*change))
    assert result.returncode == 1
    assert result.stderr.startswith("aqs_inv_1.py: error: ") and message in result.stderr
    assert not gds.exists()


def test_generator_names_a_missing_schematic(tmp_path):
    result = subprocess.run([sys.executable, str(GENERATOR), "--schematic", str(tmp_path / "none.spice"),
                             "-o", str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert result.returncode == 1 and "cannot read the schematic" in result.stderr and "No such file" in result.stderr
