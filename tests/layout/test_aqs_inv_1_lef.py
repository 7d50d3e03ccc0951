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
# rounded up. The plan's x runs from step 0; the cell edge lies 0.26 left of
# the first contact column (0.125 of diffusion and half of difftap.3).
#   XMP        = 2 x 0.8, columns DP, ACLKP, DP at steps 0, 2, 4, so that D1
#                shares its DP column
#   XD1        = 3 x 0.935, wider than XMP, so a joint step: from step 5,
#                columns Y, DP, Y at 7, 9, 11
#   XMN        = 1 x 0.5 at L = 0.3, 3 steps; XD2 = 4 x 0.655 from a joint
#                step on; D2 starts under D1 at step 5, so XMN runs 1 to 4
#                and XD2 has columns Y, DN, Y, DN at 7, 9, 11, 13
#   A contact  = first step inside both gates (XMN 0.385 to 0.685, XMP 0.14
#                to 0.72): step 2, x 0.43
#   XCPN       = 0.65 x 1.0, 6 steps from a break after D2: 16 to 22, gate
#                3.585 to 4.585
#   XCPP       = 0.93 x 1.44, 8 steps from a break after D1: 14 to 22, gate
#                3.15 to 4.59; the shared contact at the first step in both
#                gates, 17
#   XCNN       = 0.65 x 1.2, 7 steps on XCPN's last column: 22 to 29
#   XCNP       = 0.93 x 1.6, 9 steps on XCPP's last column: 22 to 31; the
#                contact at step 23, x 4.945
#   width      = 31 x 0.215 + 0.26 + 0.26 = 7.185 -> 16 sites = 7.36
#   A          = met1 gate row (y 1.19 +- 0.07), four steps from the edge:
#                steps 0 to 4, x 0.26 to 1.12
#   Y          = gate row over the D2 drains, steps 7 to 11: x 1.765 to 2.625
#   ACLKP      = met2 track nearest the step 17 contact (x 3.915): x 3.91
#   ACLKN      = met2 track nearest the step 23 contact (x 5.205): x 5.29
#   clock pins = y 0.51 to 2.21 on the hd tracks, met2 ends 0.16 further
EXPECTED = {
    "SIZE":  (7.36, 2.72),
    "VPWR":  (0.0, 2.48, 7.36, 2.96),
    "VGND":  (0.0, -0.24, 7.36, 0.24),
    "A":     (0.26, 1.12, 1.12, 1.26),
    "Y":     (1.765, 1.12, 2.625, 1.26),
    "ACLKP": (3.84, 0.35, 3.98, 2.37),
    "ACLKN": (5.22, 0.35, 5.36, 2.37),
    "VPB":   (-0.19, 1.305, 7.55, 2.91),
    "VNB":   (0.0, 0.0, 7.36, 2.72),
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


# LEF coordinates are whole nanometres; the points between them are floats.
ROUNDING = 1e-9


def covered(rects, x, y):
    return any(rect[0] - ROUNDING <= x <= rect[2] + ROUNDING and rect[1] - ROUNDING <= y <= rect[3] + ROUNDING
               for rect in rects)


def test_size_in_sites(lef):
    width, height = (float(value) for value in re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", lef).groups())
    assert (width, height) == EXPECTED["SIZE"]
    assert round(width / 0.46, 6) == 16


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
