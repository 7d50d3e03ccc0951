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
# the poly pitch, 0.215, and the first contact column sits at step 2.
#   XCP, XCN   = 0.65 x 4, one finger each: 4 + 2 * 0.055 + 0.17 = 4.28 rounds
#                up to 20 steps; equal widths share the VGND column, so the
#                columns sit at steps 2, 22 and 42
#   XMN        = one finger of 0.42 after a break of 3 steps (0.645 >= 2 *
#                0.125 + 0.27): source at step 45, drain at 47, its gate
#                contact at step 44
#   XD2        = 4 / 0.655 -> 7 fingers of 0.57 (3.99, -0.25%), joined to the
#                pull-down's drain one step on: steps 48 to 62
#   XMP        = 8 / 0.935 -> 9 fingers of 0.89 (8.01, +0.125%), a break before
#                D1: steps 27 to 45
#   XD1        = 4 / 0.935 -> 5 fingers of 0.8, steps 48 to 58
#   width      = 62 * 0.215 + 0.125 + 0.135 = 13.59 -> 30 sites = 13.80
#   A          = met1 gate row (y 1.19 +- 0.07), steps 42 to 46: x 9.03 to 9.89
#   Y          = gate row over the D2 drains, steps 50 to 62: x 10.75 to 13.33
#   ACLKP      = met2 track nearest the CP contact (step 4, x 0.86): x 0.69
#   ACLKN      = met2 track nearest the CN contact (step 24, x 5.16): x 5.29
#   clock pins = y 0.51 to 2.21 on the hd tracks, met2 ends 0.16 further
EXPECTED = {
    "SIZE":  (13.8, 2.72),
    "VPWR":  (0.0, 2.48, 13.8, 2.96),
    "VGND":  (0.0, -0.24, 13.8, 0.24),
    "A":     (9.03, 1.12, 9.89, 1.26),
    "Y":     (10.75, 1.12, 13.33, 1.26),
    "ACLKP": (0.62, 0.35, 0.76, 2.37),
    "ACLKN": (5.22, 0.35, 5.36, 2.37),
    "VPB":   (-0.19, 1.305, 13.99, 2.91),
    "VNB":   (0.0, 0.0, 13.8, 2.72),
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
    assert round(width / 0.46, 6) == 30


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
