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


def resized(**sizes):
    """The hand schematic with new w and l (um) for the named devices."""
    lines = []
    for line in HAND.read_text().splitlines(keepends=True):
        words = line.split()
        if words and words[0] in sizes:
            w, l = sizes[words[0]]
            line = " ".join(words[:6] + [f"w={w}", f"l={l}"]) + "\n"
        lines.append(line)
    return "".join(lines)


def read_gds(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(layer, datatype):
        return db.Region(top.shapes(layout.find_layer(layer, datatype))).merged()

    return region


def gate_widths(gds):
    """Total gate width (nm) by row and gate length."""
    region = read_gds(gds)
    gates = region(66, 20) & region(65, 20)
    nwell = region(64, 20)
    totals = defaultdict(int)
    for gate in gates.each():
        box = gate.bbox()
        row = "p" if nwell.interacting(db.Region(box)).count() else "n"
        totals[row, box.width()] += box.height()
    return dict(totals)


def shared_contacts(gds):
    """(nfet gate length, pfet gate length) of each gate row contact whose poly lies on a gate below and above."""
    region = read_gds(gds)
    gates = region(66, 20) & region(65, 20)
    found = []
    for cut in region(66, 44).each():
        box = cut.bbox()
        if box.center().y != 1190:
            continue
        pad = db.Box(box.left - 50, 0, box.right + 50, 2720)
        lengths = {"n": [], "p": []}
        for gate in gates.each():
            span = gate.bbox()
            if span.left <= pad.left and pad.right <= span.right:
                lengths["p" if span.bottom > 1190 else "n"].append(span.width())
        if lengths["n"] and lengths["p"]:
            found.append((max(lengths["n"]), max(lengths["p"])))
    return sorted(found)


# pull-up 4 x 0.875 and D1 5 x 0.8; D2 11 x 0.635 and the pull-down 2 x
# 0.575 at L = 0.3; each capacitor one finger
def test_hand_sizes_drawn_within_half_a_percent(tmp_path):
    result, gds = generate(tmp_path, HAND.read_text())
    assert result.returncode == 0, result.stderr
    assert gate_widths(gds) == {("p", 150): 4 * 875 + 5 * 800, ("n", 150): 11 * 635, ("n", 300): 2 * 575,
                                ("n", 3000): 650, ("n", 4000): 650, ("p", 5000): 900, ("p", 6000): 900}


# pull-up 6 / 0.935 -> 7 x 0.855 and D1 8 -> 9 x 0.89; D2 8 / 0.655 -> 13 x
# 0.615 and the pull-down 2 at L = 0.5 -> 4 x 0.5; capacitors of the widest
# fingers: nfet 2 -> 4 x 0.5 and 1.3 -> 2 x 0.65, pfet 3 -> 4 x 0.75 and 1.8
# -> 2 x 0.9; 48 sites
def test_largest_sizes_drawn_within_half_a_percent(tmp_path):
    text = resized(XMP=(6, 0.15), XD1=(8, 0.15), XD2=(8, 0.15), XMN=(2, 0.5),
                   XCPN=(1.3, 2), XCNN=(2, 1), XCPP=(3, 1), XCNP=(1.8, 3))
    result, gds = generate(tmp_path, text)
    assert result.returncode == 0, result.stderr
    assert gate_widths(gds) == {("p", 150): 7 * 855 + 9 * 890, ("n", 150): 13 * 615, ("n", 500): 4 * 500,
                                ("n", 2000): 2 * 650, ("n", 1000): 4 * 500, ("p", 1000): 4 * 750,
                                ("p", 3000): 2 * 900}


# Each clock's capacitors share one gate contact between the rows.
def test_capacitors_of_one_clock_share_a_gate_contact(tmp_path):
    result, gds = generate(tmp_path, HAND.read_text())
    assert result.returncode == 0, result.stderr
    assert shared_contacts(gds) == [(3000, 5000), (4000, 6000)]


# Behind a long D2 the short pfet capacitors start well left of the nfet ones
# and move right until their gates hold the shared contacts.
def test_short_pfet_capacitors_move_to_the_shared_contact(tmp_path):
    text = resized(XMP=(2, 0.15), XD1=(2, 0.15), XD2=(8, 0.15), XMN=(1.5, 0.15),
                   XCPN=(0.65, 2), XCNN=(0.42, 2.4), XCPP=(0.42, 1), XCNP=(0.9, 1))
    result, gds = generate(tmp_path, text)
    assert result.returncode == 0, result.stderr
    assert shared_contacts(gds) == [(2000, 1000), (2400, 1000)]


# XCNP at L = 14.1 um ends the pfet row at step 118, 56 sites; 0.1 um more
# takes a step past the last whole site
@pytest.mark.parametrize("length, sites", [(14.1, 56), (14.2, None)])
def test_width_stops_at_the_latchup_limit(tmp_path, length, sites):
    result, gds = generate(tmp_path, resized(XCNP=(0.9, length)))
    if sites:
        assert result.returncode == 0, result.stderr
        layout = db.Layout()
        layout.read(str(gds))
        assert layout.top_cell().bbox_per_layer(layout.find_layer(236, 0)).width() == sites * 460
    else:
        assert result.returncode == 1
        assert "a tapless cell of 57 sites is wider than the 56 sites" in result.stderr
        assert not gds.exists()


@pytest.mark.parametrize("change, message", [
    (("XD1  Y  Y  DP    VPB sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15\n", ""), "the schematic has no device XD1"),
    (("XCPP VPWR ACLKP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9  l=5\n", ""), "the schematic has no device XCPP"),
    (("XCNP VPWR ACLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt", "XCNP VPWR ACLKN VPWR VPB sky130_fd_pr__nfet_01v8"),
     "XCNP is sky130_fd_pr__nfet_01v8, not sky130_fd_pr__pfet_01v8_hvt"),
    (("w=3.5  l=0.15", "w=three l=0.15"), "could not convert string to float: 'three'"),
    (("w=0.65 l=4", "w=0.65"), "XCNN gives no l"),
    (("w=1.15 l=0.3", "w=0.41 l=0.3"), "W = 410 nm splits into no equal fingers of 420 to 655 nm"),
    (("w=1.15 l=0.3", "w=1.15 l=0.1"), "a gate 100 nm long is shorter than the kit's 150 nm"),
    (("w=0.9  l=5", "w=0.9  l=0.2"), "XCPP: the gate contact of ACLKP does not fit on a gate 200 nm long"),
    (("w=0.65 l=4", "w=0.65 l=0.2"), "XCNN: the gate contact of ACLKN does not fit on a gate 200 nm long"),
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
