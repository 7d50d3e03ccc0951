#------------------------------------------------------------------------------
# test_faults.py       Inputs that the LEF writer must refuse
#------------------------------------------------------------------------------

import klayout.db as db
import pytest

from synthetic import (BOUNDARY, LI1, LI1_LABEL, MET1, MET2_LABEL, NWELL, NWELL_LABEL, PWELL_LABEL, SCHEMATIC, Macro,
                      build, error_of, lefcase, lefout, schematic)


def with_boundary(left, bottom, right, top):
    cell = lefcase()
    cell.drop_layer(BOUNDARY)
    cell.box(BOUNDARY, left, bottom, right, top)
    return cell


# Boundary

def test_missing_boundary_fails(tmp_path):
    cell = lefcase()
    cell.drop_layer(BOUNDARY)
    assert "no prBoundary (236/0)" in error_of(lambda: build(tmp_path, cell))


@pytest.mark.parametrize("width", [460, 920, 1380])
def test_whole_site_widths_pass(tmp_path, width):
    assert Macro(build(tmp_path, with_boundary(0, 0, width, 2720))).header["SIZE"] == f"{width / 1000:.3f} BY 2.720"


@pytest.mark.parametrize("width", [921, 930, 919])
def test_width_off_the_site_fails(tmp_path, width):
    message = error_of(lambda: build(tmp_path, with_boundary(0, 0, width, 2720)))
    assert f"is {width / 1000:.3f} um wide, not a whole number of 0.460 um sites" in message


@pytest.mark.parametrize("height", [2719, 2721, 5440])
def test_height_off_the_row_fails(tmp_path, height):
    message = error_of(lambda: build(tmp_path, with_boundary(0, 0, 920, height)))
    assert f"is {height / 1000:.3f} um high, not the row's 2.720 um" in message


@pytest.mark.parametrize("left, bottom", [(1, 0), (0, 1), (-460, 0)])
def test_boundary_off_the_origin_fails(tmp_path, left, bottom):
    message = error_of(lambda: build(tmp_path, with_boundary(left, bottom, left + 920, bottom + 2720)))
    assert "not at the origin" in message


def test_boundary_of_two_boxes_fails(tmp_path):
    cell = lefcase()
    cell.box(BOUNDARY, 0, 0, 460, 2800)
    assert "prBoundary is not one rectangle" in error_of(lambda: build(tmp_path, cell))


# Labels

def test_port_without_label_fails_naming_it(tmp_path):
    cell = lefcase()
    cell.drop_label("Y")
    assert error_of(lambda: build(tmp_path, cell)) == "aqs_lefcase has no label for the port Y"


def test_all_unlabelled_ports_are_named(tmp_path):
    cell = lefcase()
    cell.drop_label("A")
    cell.drop_label("VNB")
    assert error_of(lambda: build(tmp_path, cell)) == "aqs_lefcase has no label for the ports A, VNB"


def test_label_on_drawing_datatype_does_not_count(tmp_path):
    cell = lefcase()
    cell.drop_label("A")
    cell.label(LI1, "A", 260, 1200)
    assert "no label for the port A" in error_of(lambda: build(tmp_path, cell))


@pytest.mark.parametrize("layer, name", [
    (LI1_LABEL,   "li1"),
    (MET2_LABEL,  "met2"),
    (NWELL_LABEL, "nwell"),
    (PWELL_LABEL, "pwell"),
])
def test_label_naming_no_port_fails(tmp_path, layer, name):
    cell = lefcase()
    cell.box(LI1, 145, 1700, 375, 1900)
    cell.label(layer, "B", 260, 1800)
    message = error_of(lambda: build(tmp_path, cell))
    assert message.startswith(f"the {name} label 'B' at (0.260, 1.800) names no port of aqs_lefcase")


def test_label_just_off_its_shape_fails(tmp_path):
    cell = lefcase()
    cell.drop_label("A")
    cell.label(LI1_LABEL, "A", 144, 1200)
    assert error_of(lambda: build(tmp_path, cell)) == "the li1 label 'A' at (0.144, 1.200) lies on no li1 shape"


def test_nwell_label_off_the_well_fails(tmp_path):
    cell = lefcase()
    cell.label(NWELL_LABEL, "VPB", 460, 500)
    path = schematic(tmp_path, ".subckt aqs_lefcase Y A VPWR VGND VNB ACLKP VPB\n.ends\n")
    message = error_of(lambda: build(tmp_path, cell, path))
    assert message == "the nwell label 'VPB' at (0.460, 0.500) lies on no nwell shape"


@pytest.mark.parametrize("first, second", [("A", "Y"), ("Y", "A")])
def test_two_ports_on_one_shape_fail(tmp_path, first, second):
    cell = lefcase()
    cell.drop_label("A")
    cell.drop_label("Y")
    cell.label(LI1_LABEL, first, 690, 1800)
    cell.label(LI1_LABEL, second, 690, 300)
    cell.label(LI1_LABEL, "A", 260, 1200)
    message = error_of(lambda: build(tmp_path, cell))
    assert message == "the li1 shape at (0.445, 0.255; 0.775, 2.465) holds labels of A and Y"


# Geometry

def test_slanted_edge_fails(tmp_path):
    cell = lefcase()
    cell.polygon(MET1, [(100, 1000), (100, 1200), (300, 1400), (500, 1400), (500, 1000)])
    message = error_of(lambda: build(tmp_path, cell))
    assert message == ("the met1 shape at (0.100, 1.000; 0.500, 1.400) has an edge "
                       "that is neither horizontal nor vertical")


# Files

def test_missing_gds_fails(tmp_path):
    message = error_of(lambda: lefout.abstract(tmp_path / "absent.gds", SCHEMATIC))
    assert message.startswith("cannot read the GDS") and "absent.gds" in message


def test_text_file_as_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is no stream file\n")
    assert "is not a GDS file" in error_of(lambda: lefout.abstract(path, SCHEMATIC))


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert "is not a GDS file" in error_of(lambda: lefout.abstract(path, SCHEMATIC))


def test_truncated_gds_fails(tmp_path):
    whole = lefcase().write(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert "is a broken GDS file" in error_of(lambda: lefout.abstract(path, SCHEMATIC))


def test_second_top_cell_needs_a_name(tmp_path):
    message = error_of(lambda: build(tmp_path, lefcase(), extra_top="aqs_spare"))
    assert message.endswith("has 2 top cells (aqs_lefcase, aqs_spare); name the cell with --cell")


def test_named_cell_absent_fails(tmp_path):
    message = error_of(lambda: build(tmp_path, lefcase(), cell_name="aqs_other"))
    assert message.endswith("holds no cell aqs_other")


def test_missing_schematic_fails(tmp_path):
    message = error_of(lambda: build(tmp_path, lefcase(), tmp_path / "absent.spice"))
    assert message.startswith("cannot read the schematic") and "absent.spice" in message


def test_schematic_without_the_subckt_fails(tmp_path):
    path = schematic(tmp_path, ".subckt aqs_other A Y\n.ends\n")
    assert error_of(lambda: build(tmp_path, lefcase(), path)).endswith("holds no .subckt aqs_lefcase")


def test_subckt_parameters_are_no_ports(tmp_path):
    path = schematic(tmp_path, "* ports\n.SUBCKT aqs_lefcase Y A VPWR VGND\n+ VNB ACLKP PARAMS: w=1\n.ENDS\n")
    assert list(Macro(build(tmp_path, lefcase(), path)).pins) == ["Y", "A", "VPWR", "VGND", "VNB", "ACLKP"]


def test_subckt_listing_a_port_twice_fails(tmp_path):
    path = schematic(tmp_path, ".subckt aqs_lefcase Y A VPWR VGND VNB ACLKP A\n.ends\n")
    assert error_of(lambda: build(tmp_path, lefcase(), path)).endswith("lists a port twice")


def test_nwell_without_label_is_no_pin(tmp_path):
    cell = lefcase()
    cell.box(NWELL, 460, 1305, 1380, 2910)
    assert "nwell" not in str(Macro(build(tmp_path, cell)).pins)


def test_oasis_named_gds_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("aqs_lefcase").shapes(layout.layer(*MET1)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "stream.oas"))
    path = tmp_path / "stream.gds"
    path.write_bytes((tmp_path / "stream.oas").read_bytes())
    assert "is not a GDS file" in error_of(lambda: lefout.abstract(path, SCHEMATIC))


# Hierarchy

def with_subcell(tmp_path, labelled):
    path = lefcase().write(tmp_path / "flat.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("aqs_lefcase")
    child = layout.create_cell("aqs_lefcase_wire")
    child.shapes(layout.layer(*MET1)).insert(db.Box(140, 1000, 780, 1170))
    if labelled:
        child.shapes(layout.layer(*LI1_LABEL)).insert(db.Text("A", db.Trans(db.Point(260, 1200))))
        top.shapes(layout.layer(*LI1_LABEL)).clear()
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    layout.write(str(tmp_path / "aqs_lefcase.gds"))
    return tmp_path / "aqs_lefcase.gds"


def test_subcell_metal_is_covered(tmp_path):
    macro = Macro(lefout.abstract(with_subcell(tmp_path, False), SCHEMATIC))
    assert macro.obs["met1"] == [("0.140", "0.600", "0.780", "0.770"), ("0.140", "1.000", "0.780", "1.170")]


def test_subcell_label_does_not_count(tmp_path):
    message = error_of(lambda: lefout.abstract(with_subcell(tmp_path, True), SCHEMATIC))
    assert message == "aqs_lefcase has no label for the port A"
