#------------------------------------------------------------------------------
# test_aqs_pd2nw_inv_1_lef.py  LEF of aqs_pd2nw_inv_1 against a hand calculation
#------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
HAND = ROOT / "tests" / "cases" / "layout" / "aqs_pd2nw_inv_1_hand.spice"

# Hand calculation for pfets of 1.0 um, an nfet of 0.42 um and diodes of
# 0.4 x 0.4 um (um):
#   end segment  = 0.585 + 0.68 (pfet) + 0.18 (well)         = 1.445
#   island       = 0.62 + 0.40 (diode) + 0.18 (well)          = 1.200
#   needed       = 2 * 1.445 + 2 * 1.2 + 3 * 1.27 (nwell.2a)  = 9.100
#   width        = 20 sites of 0.46                            = 9.200
#   A            = met1 track 3 (y 1.19 +- 0.07) from the gate contacts at
#                  x = 0.925 - 0.215 = 0.71 and 9.2 - 0.71 = 8.49, with the
#                  0.145 landing: x 0.565 to 8.635
#   Y            = met1 track 2 (y 0.85 +- 0.07) from the D1 cathode tap
#                  (2.715 + 0.18 + 0.085 = 2.98) to the D2 anode contact
#                  (5.185 + 0.62 + 0.115 + 0.085 = 6.005): x 2.835 to 6.15
#   ACLKP        = met2 track nearest the D2 anode, 0.23 + 13 * 0.46 = 6.21
#   ACLKN        = met2 track at least 0.445 left of the D1 anode (3.535),
#                  0.23 + 6 * 0.46 = 2.99
EXPECTED = {
    "SIZE": (9.2, 2.72),
    "VPWR": (0.0, 2.48, 9.2, 2.96),
    "VGND": (0.0, -0.24, 9.2, 0.24),
    "A": (0.565, 1.12, 8.635, 1.26),
    "Y": (2.835, 0.78, 6.15, 0.92),
    "ACLKP": (6.14, 0.35, 6.28, 2.37),
    "ACLKN": (2.92, 0.35, 3.06, 2.37),
}


@pytest.fixture(scope="module")
def lef(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand")
    gds, lef = folder / "aqs_pd2nw_inv_1.gds", folder / "aqs_pd2nw_inv_1.lef"
    subprocess.run([sys.executable, str(ROOT / "layout" / "aqs_pd2nw_inv_1.py"), "--schematic", str(HAND), "-o", str(gds)], check=True)
    subprocess.run([sys.executable, str(ROOT / "layout" / "lefout.py"), str(gds), str(HAND), "-o", str(lef)], check=True)
    return lef.read_text()


def pin_rects(lef, name):
    body = re.search(rf"PIN {name}\n(.*?)END {name}\n", lef, re.S).group(1)
    return [tuple(float(value) for value in row) for row in re.findall(r"RECT ([\d.-]+) ([\d.-]+) ([\d.-]+) ([\d.-]+) ;", body)]


def test_size(lef):
    width, height = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", lef).groups()
    assert (float(width), float(height)) == EXPECTED["SIZE"]


def covered(rects, x, y):
    return any(rect[0] <= x <= rect[2] and rect[1] <= y <= rect[3] for rect in rects)


@pytest.mark.parametrize("name", ["VPWR", "VGND", "A", "Y", "ACLKP", "ACLKN"])
def test_pin_holds_hand_box(lef, name):
    rects = pin_rects(lef, name)
    x0, y0, x1, y1 = EXPECTED[name]
    points = [(x0 + (x1 - x0) * i / 10, y0 + (y1 - y0) * j / 4) for i in range(11) for j in range(5)]
    assert all(covered(rects, x, y) for x, y in points)


@pytest.mark.parametrize("name", ["VPWR", "VGND", "A", "Y", "ACLKP", "ACLKN"])
def test_pin_no_larger_than_hand_box_and_landings(lef, name):
    rects = pin_rects(lef, name)
    x0, y0, x1, y1 = EXPECTED[name]
    # an mcon or via landing reaches at most 0.06 past a wire
    assert min(r[0] for r in rects) >= x0 - 0.06 and max(r[2] for r in rects) <= x1 + 0.06
    assert min(r[1] for r in rects) >= y0 - 0.06 and max(r[3] for r in rects) <= y1 + 0.06
