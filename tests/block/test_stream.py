#------------------------------------------------------------------------------
# test_stream.py       GDS of the routed slice
#------------------------------------------------------------------------------

import klayout.db as db
import pytest

import stream
from block_paths import BLOCK, KIT, ROOT

KIT_GDS = KIT / "gds" / "sky130_fd_sc_hd.gds"
LIB_GDS = ROOT / "build" / "gds" / "aqs_inv_1.gds"
OTHER_GDS = [ROOT / "build" / "gds" / f"{cell}.gds" for cell in ("aqs_xor2_1", "aqs_xnor2_1")]


@pytest.fixture
def routed_def():
    path = BLOCK / "6_final.def"
    assert path.is_file(), "no build/block/6_final.def: run make block first"
    return path


def test_cells_come_from_their_own_gds(lefs, routed_def, tmp_path):
    output = tmp_path / "slice.gds"
    top, _ = stream.stream(routed_def, lefs, [KIT_GDS, LIB_GDS, *OTHER_GDS], output)
    layout = db.Layout()
    layout.read(str(output))
    assert top == "aqs_slice"
    for path in [LIB_GDS, *OTHER_GDS]:
        drawn = db.Layout()
        drawn.read(str(path))
        placed = layout.cell(path.stem)
        for index in drawn.layer_indexes():
            mine = layout.find_layer(drawn.get_info(index))
            assert mine is not None
            difference = db.Region(placed.begin_shapes_rec(mine)) ^ db.Region(drawn.top_cell().begin_shapes_rec(index))
            assert difference.is_empty(), (path.stem, drawn.get_info(index))


def test_clock_pins_are_labelled(lefs, routed_def, tmp_path):
    output = tmp_path / "slice.gds"
    stream.stream(routed_def, lefs, [KIT_GDS, LIB_GDS, *OTHER_GDS], output)
    layout = db.Layout()
    layout.read(str(output))
    labels = {shape.text.string for shape in layout.cell("aqs_slice").shapes(layout.find_layer(69, 5)).each() if shape.is_text()}
    assert {"ACLKP", "ACLKN"} <= labels


def test_library_gds_left_out_fails(lefs, routed_def, tmp_path):
    with pytest.raises(stream.StreamError, match="cells without a layout: aqs_inv_1"):
        stream.stream(routed_def, lefs, [KIT_GDS, *OTHER_GDS], tmp_path / "slice.gds")


def test_garbled_def_fails(lefs, routed_def, tmp_path):
    cut = tmp_path / "cut.def"
    text = routed_def.read_text()
    cut.write_text(text[:text.index("NETS ")] + "NETS 3 ;\n - a ( PIN a\n")
    with pytest.raises(stream.StreamError):
        stream.stream(cut, lefs, [KIT_GDS, LIB_GDS, *OTHER_GDS], tmp_path / "slice.gds")


def test_missing_gds_fails(lefs, routed_def, tmp_path):
    with pytest.raises(stream.StreamError, match="no GDS file"):
        stream.stream(routed_def, lefs, [KIT_GDS, tmp_path / "absent.gds"], tmp_path / "slice.gds")
