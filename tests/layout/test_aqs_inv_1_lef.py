#------------------------------------------------------------------------------
# test_aqs_inv_1_lef.py  LEF of aqs_inv_1 against a hand calculation
#------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
HAND = ROOT / "tests" / "cases" / "layout" / "aqs_inv_1_hand.spice"

# Hand calculation for the sizes of aqs_inv_1_hand.spice (um). A step is half
# the poly pitch, 0.215; a finger of length L takes (L + 0.28) / 0.215 steps,
# rounded up.
#   XMP        = 3.5 / 0.935 -> 4 fingers of 0.875, 8 steps from step 2
#   XD1        = 4 / 0.935 -> 5 fingers of 0.8, a break of 3 steps on: 13 to 23
#   XD2        = 7 / 0.655 -> 11 fingers of 0.635 (6.985, -0.21%) under D1:
#                13 to 35
#   XMN        = 1.15 / 0.655 -> 2 fingers of 0.575 at L = 0.3, 3 steps each,
#                one joint step before D2: 6 to 12; its first column is DN,
#                so the A contact sits 3 steps left, at step 3
#   XCPN       = 0.65 x 3, 16 steps from a break after D2: 38 to 54
#   XCPP       = 0.9 x 5, 25 steps from a break after D1: 26 to 51; its gate
#                holds the contact on XCPN's first gate, at step 40
#   XCNN       = 0.65 x 4, 20 steps sharing XCPN's last column: 54 to 74
#   XCNP       = 0.9 x 6, 30 steps sharing XCPP's last column: 51 to 81; its
#                gate holds the contact on XCNN's first gate, at step 56
#   width      = 81 * 0.215 + 0.125 + 0.135 = 17.675 -> 39 sites = 17.94
#   A          = met1 gate row (y 1.19 +- 0.07), steps 1 to 5: x 0.215 to 1.075
#   Y          = gate row over the D2 drains, steps 15 to 35: x 3.225 to 7.525
#   ACLKP      = met2 track nearest the step 40 contact (x 8.6): x 8.51
#   ACLKN      = met2 track nearest the step 56 contact (x 12.04): x 12.19
#   clock pins = y 0.51 to 2.21 on the hd tracks, met2 ends 0.16 further
EXPECTED = {
    "SIZE":  (17.94, 2.72),
    "VPWR":  (0.0, 2.48, 17.94, 2.96),
    "VGND":  (0.0, -0.24, 17.94, 0.24),
    "A":     (0.215, 1.12, 1.075, 1.26),
    "Y":     (3.225, 1.12, 7.525, 1.26),
    "ACLKP": (8.44, 0.35, 8.58, 2.37),
    "ACLKN": (12.12, 0.35, 12.26, 2.37),
    "VPB":   (-0.19, 1.305, 18.13, 2.91),
    "VNB":   (0.0, 0.0, 17.94, 2.72),
}
METAL_PINS = ["VPWR", "VGND", "A", "Y", "ACLKP", "ACLKN"]

# an mcon or via landing reaches at most this far past its wire
LANDING = 0.16


@pytest.fixture(scope="module")
def lef(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand")
    gds, lef = folder / "aqs_inv_1.gds", folder / "aqs_inv_1.lef"
    subprocess.run([sys.executable, str(ROOT / "layout" / "aqs_inv_1.py"), "--schematic", str(HAND), "-o", str(gds)], check=True)
    subprocess.run([sys.executable, str(ROOT / "layout" / "lefout.py"), str(gds), str(HAND), "-o", str(lef)], check=True)
    return lef.read_text()


def pin_body(lef, name):
    return re.search(rf"PIN {name}\n(.*?)END {name}\n", lef, re.S).group(1)


def pin_rects(lef, name):
    return [tuple(float(value) for value in row)
            for row in re.findall(r"RECT ([\d.-]+) ([\d.-]+) ([\d.-]+) ([\d.-]+) ;", pin_body(lef, name))]


def covered(rects, x, y):
    return any(rect[0] <= x <= rect[2] and rect[1] <= y <= rect[3] for rect in rects)


def test_size_in_sites(lef):
    width, height = (float(value) for value in re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", lef).groups())
    assert (width, height) == EXPECTED["SIZE"]
    assert round(width / 0.46, 6) == 39


def test_pins_in_port_order(lef):
    assert re.findall(r"PIN (\w+)", lef) == ["A", "ACLKN", "ACLKP", "VGND", "VNB", "VPB", "VPWR", "Y"]


@pytest.mark.parametrize("name, layer, direction, use", [
    ("A",     "met1",  "INPUT",  "SIGNAL"),
    ("Y",     "met1",  "OUTPUT", "SIGNAL"),
    ("ACLKP", "met2",  "INOUT",  "POWER"),
    ("ACLKN", "met2",  "INOUT",  "GROUND"),
    ("VPWR",  "met1",  "INOUT",  "POWER"),
    ("VGND",  "met1",  "INOUT",  "GROUND"),
    ("VPB",   "nwell", "INOUT",  "POWER"),
    ("VNB",   "pwell", "INOUT",  "GROUND"),
])
def test_pin_layer_and_kind(lef, name, layer, direction, use):
    body = pin_body(lef, name)
    assert re.findall(r"LAYER (\w+) ;", body) == [layer]
    assert f"DIRECTION {direction} ;" in body and f"USE {use} ;" in body


@pytest.mark.parametrize("name", ["VPB", "VNB"])
def test_body_pin_is_the_hand_box(lef, name):
    assert pin_rects(lef, name) == [EXPECTED[name]]


@pytest.mark.parametrize("name", METAL_PINS)
def test_pin_holds_hand_box(lef, name):
    rects = pin_rects(lef, name)
    x0, y0, x1, y1 = EXPECTED[name]
    points = [(x0 + (x1 - x0) * i / 10, y0 + (y1 - y0) * j / 4) for i in range(11) for j in range(5)]
    assert all(covered(rects, x, y) for x, y in points)


@pytest.mark.parametrize("name", METAL_PINS)
def test_pin_no_larger_than_hand_box_and_landings(lef, name):
    rects = pin_rects(lef, name)
    x0, y0, x1, y1 = EXPECTED[name]
    assert min(r[0] for r in rects) >= x0 - LANDING and max(r[2] for r in rects) <= x1 + LANDING
    assert min(r[1] for r in rects) >= y0 - LANDING and max(r[3] for r in rects) <= y1 + LANDING
