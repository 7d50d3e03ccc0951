#------------------------------------------------------------------------------
# test_aqs_inv_1_frame.py  Kit frame, wells and pins of the aqs_inv_1 GDS
#------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "cells" / "aqs_inv_1.spice"
PORTS = ["A", "ACLKN", "ACLKP", "VGND", "VNB", "VPB", "VPWR", "Y"]

BOUNDARY = (236, 0)
NWELL    = (64, 20)
DIFF     = (65, 20)
TAP      = (65, 44)
HVTP     = (78, 44)
NSDM     = (93, 44)
PSDM     = (94, 20)
MET1     = (68, 20)
MET2     = (69, 20)

LABELS = {
    "A":     (68, 5),
    "Y":     (68, 5),
    "VGND":  (68, 5),
    "VPWR":  (68, 5),
    "ACLKP": (69, 5),
    "ACLKN": (69, 5),
    "VPB":   (64, 5),
    "VNB":   (64, 59),
}


class Drawing:

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(self.top.shapes(index)).merged()

    def labels(self):
        found = {}
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            for shape in self.top.shapes(index).each(db.Shapes.STexts):
                found.setdefault(shape.text.string, []).append(((info.layer, info.datatype), shape.text.trans.disp))
        return found


@pytest.fixture(scope="module")
def drawing(tmp_path_factory):
    gds = tmp_path_factory.mktemp("frame") / "aqs_inv_1.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "aqs_inv_1.py"), "--schematic", str(SCHEMATIC), "-o", str(gds)],
                   check=True, capture_output=True)
    return Drawing(gds)


@pytest.fixture(scope="module")
def width(drawing):
    return drawing.region(BOUNDARY).bbox().width()


def test_boundary_is_a_row_of_whole_sites(drawing, width):
    boundary = drawing.region(BOUNDARY)
    assert boundary.count() == 1 and boundary.is_box()
    assert boundary.bbox() == db.Box(0, 0, width, 2720)
    assert width % 460 == 0


@pytest.mark.parametrize("name, low, high", [("VGND", -240, 240), ("VPWR", 2480, 2960)])
def test_rails_run_across_the_cell(drawing, width, name, low, high):
    rail = db.Region(db.Box(0, low, width, high))
    assert (rail - drawing.region(MET1)).is_empty()
    assert drawing.region(MET1).interacting(rail).bbox() == db.Box(0, low, width, high)
    (layer, point), = drawing.labels()[name]
    assert layer == LABELS[name] and low < point.y < high


def test_nwell_spans_the_row_and_overhangs_each_side(drawing, width):
    assert (drawing.region(NWELL) ^ db.Region(db.Box(-190, 1305, width + 190, 2910))).is_empty()


def test_no_tap(drawing):
    assert drawing.region(TAP).is_empty()


def test_pfets_in_the_nwell_under_hvtp_and_nfets_below_it(drawing):
    diff, nwell = drawing.region(DIFF), drawing.region(NWELL)
    pdiff, ndiff = diff & drawing.region(PSDM), diff & drawing.region(NSDM)
    assert not pdiff.is_empty() and not ndiff.is_empty()
    assert (pdiff - nwell).is_empty() and (pdiff - drawing.region(HVTP)).is_empty()
    assert (ndiff & nwell).is_empty() and (ndiff.bbox().top < nwell.bbox().bottom)
    assert (diff - pdiff - ndiff).is_empty()


def test_every_port_labelled_once_on_its_layer(drawing):
    labels = drawing.labels()
    assert sorted(labels) == PORTS
    assert {name: [layer for layer, _ in found] for name, found in labels.items()} == \
        {name: [LABELS[name]] for name in PORTS}


@pytest.mark.parametrize("name", ["A", "Y", "ACLKP", "ACLKN"])
def test_signal_labels_sit_on_their_metal(drawing, name):
    (layer, point), = drawing.labels()[name]
    metal = MET2 if layer[0] == 69 else MET1
    assert any(polygon.inside(point) for polygon in drawing.region(metal).each())


@pytest.mark.parametrize("name", ["ACLKP", "ACLKN"])
def test_clock_pins_on_met2_tracks_over_most_of_the_height(drawing, name):
    (_, point), = drawing.labels()[name]
    assert (point.x - 230) % 460 == 0
    bar = db.Region(db.Box(point.x - 70, 350, point.x + 70, 2370))
    assert (bar - drawing.region(MET2)).is_empty()
