#------------------------------------------------------------------------------
# synthetic.py         Synthetic layouts for the LEF writer tests
#------------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))

import lefout  # noqa: E402

CASES     = ROOT / "tests" / "cases" / "lef"
SCHEMATIC = CASES / "aqs_lefcase.spice"

BOUNDARY    = (236, 0)
LI1         = (67, 20)
LI1_LABEL   = (67, 5)
LI1_PIN     = (67, 16)
MCON        = (67, 44)
MET1        = (68, 20)
MET1_LABEL  = (68, 5)
MET1_PIN    = (68, 16)
MET2        = (69, 20)
MET2_LABEL  = (69, 5)
NWELL       = (64, 20)
NWELL_LABEL = (64, 5)
PWELL_LABEL = (64, 59)


class Cell:

    def __init__(self, name="aqs_lefcase"):
        self.name = name
        self.shapes = []
        self.labels = []

    def box(self, layer, left, bottom, right, top):
        self.shapes.append((layer, db.Box(left, bottom, right, top)))

    def polygon(self, layer, points, hole=None):
        polygon = db.Polygon([db.Point(x, y) for x, y in points])
        if hole:
            polygon.insert_hole([db.Point(x, y) for x, y in hole])
        self.shapes.append((layer, polygon))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def drop_label(self, text):
        self.labels = [label for label in self.labels if label[1] != text]

    def drop_layer(self, layer):
        self.shapes = [shape for shape in self.shapes if shape[0] != layer]

    def write(self, path, dbu=0.001, reverse=False, extra_top=None):
        layout = db.Layout()
        layout.dbu = dbu
        top = layout.create_cell(self.name)
        scale = db.ICplxTrans(0.001 / dbu)
        shapes = self.shapes[::-1] if reverse else self.shapes
        labels = self.labels[::-1] if reverse else self.labels
        for layer, shape in shapes:
            top.shapes(layout.layer(*layer)).insert(shape.transformed(scale))
        for layer, text, x, y in labels:
            top.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(db.Point(x, y))).transformed(scale))
        if extra_top:
            layout.create_cell(extra_top)
        layout.write(str(path))
        return path


def lefcase():
    cell = Cell()
    cell.box(BOUNDARY, 0, 0, 920, 2720)

    # rails
    cell.box(MET1, 0, -240, 920, 240)
    cell.box(MET1_PIN, 0, -240, 920, 240)
    cell.label(MET1_LABEL, "VGND", 460, 0)
    cell.box(MET1, 0, 2480, 920, 2960)
    cell.box(MET1_PIN, 0, 2480, 920, 2960)
    cell.label(MET1_PIN, "VPWR", 460, 2720)
    cell.box(LI1, 0, -85, 920, 85)
    cell.box(LI1, 0, 2635, 920, 2805)
    # The cuts join the li1 rails to met1, so sign-off counts them on the rail nets.
    for x in (145, 605):
        cell.box(MCON, x, -85, x + 170, 85)
        cell.box(MCON, x, 2635, x + 170, 2805)

    # wells
    cell.box(NWELL, -190, 1305, 1110, 2910)
    cell.label(PWELL_LABEL, "VNB", 230, 0)

    # input and output
    cell.box(LI1, 145, 1075, 375, 1325)
    cell.label(LI1_LABEL, "A", 260, 1200)
    cell.box(LI1, 445, 255, 775, 425)
    cell.box(LI1, 605, 255, 775, 2465)
    cell.label(LI1_PIN, "Y", 690, 1800)

    # clock strip on the track at x = 0.23 + 0.46
    cell.box(MET2, 620, 0, 760, 2720)
    cell.label(MET2_LABEL, "ACLKP", 690, 1360)

    # inner wire
    cell.box(MET1, 140, 600, 780, 770)
    return cell


def build(tmp_path, cell, schematic=SCHEMATIC, cell_name=None, **options):
    gds = cell.write(tmp_path / f"{cell.name}.gds", **options)
    return lefout.abstract(gds, schematic, cell_name)


def schematic(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


class Macro:

    def __init__(self, text):
        self.header, self.pins, self.kinds, self.obs = {}, {}, {}, {}
        shapes, layer, name = None, None, None
        for line in text.splitlines():
            words = line.replace(";", "").split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] == "PIN":
                name = words[1]
                shapes = self.pins[name] = {}
                self.kinds[name] = {}
            elif words[0] == "OBS":
                shapes, name = self.obs, None
            elif words[0] == "LAYER":
                layer = words[1]
                shapes.setdefault(layer, [])
            elif words[0] == "RECT":
                shapes[layer].append(tuple(words[1:]))
            elif words[0] in ("DIRECTION", "USE", "SHAPE") and name:
                self.kinds[name][words[0]] = " ".join(words[1:])
            elif words[0] in ("CLASS", "FOREIGN", "ORIGIN", "SIZE", "SYMMETRY", "SITE") and shapes is None:
                self.header[words[0]] = " ".join(words[1:])


def error_of(call):
    with pytest.raises(lefout.LefError) as caught:
        call()
    return str(caught.value)


def rects(*rows):
    return [tuple(row.split()) for row in rows]
