#------------------------------------------------------------------------------
# island_cases.py      Paths and synthetic layouts of the island tests
#------------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "layout"))

CELL    = "aqs_pd2nw_inv_1"
NETLIST = ROOT / "tests" / "cases" / "islands" / f"{CELL}.spice"


def write_gds(path, name, boxes, texts=()):
    """A flat GDS cell of (layer, datatype, x0, y0, x1, y1) boxes and (layer, datatype, text, x, y) labels, in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, datatype, *corners in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.Box(*corners))
    for layer, datatype, text, x, y in texts:
        cell.shapes(layout.layer(layer, datatype)).insert(db.Text(text, db.Trans(x, y)))
    layout.write(str(path))
    return path


def without_layer(source, target, layer, datatype):
    """A copy of a GDS with one layer cleared."""
    layout = db.Layout()
    layout.read(str(source))
    index = layout.find_layer(layer, datatype)
    if index is None:
        raise ValueError(f"{source} has no layer {layer}/{datatype}")
    layout.clear_layer(index)
    layout.write(str(target))
    return target
