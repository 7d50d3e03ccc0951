#------------------------------------------------------------------------------
# test_nrows_array.py  Placement plan and flat GDS of the N-row array
#------------------------------------------------------------------------------

from collections import defaultdict

import klayout.db as db
import pytest

import nrows

AREA_SC = (81, 4)
NWELL   = (64, 20)

SITE   = nrows.SITE_WIDTH
HEIGHT = nrows.ROW_HEIGHT
KIT    = nrows.KIT_PREFIX


def plain_kit(cell):
    return cell.startswith(KIT) and cell != nrows.TAP


def by_row(placements):
    rows = defaultdict(list)
    for placement in placements:
        rows[placement.row].append(placement)
    return {row: sorted(members, key=lambda placement: placement.x) for row, members in rows.items()}


def neighbours(placements):
    middle = by_row(placements)["middle"]
    return list(zip(middle, middle[1:]))


@pytest.fixture(scope="module")
def flat(tmp_path_factory, placements, sources):
    gds = nrows.build(placements, sources, tmp_path_factory.mktemp("array") / "nrows.gds")
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def shapes(layout, layer):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))


# Plan

def test_rows_abut_without_gap_or_overlap(placements):
    rows = by_row(placements)
    assert set(rows) == {"below", "middle", "above"}
    ends = set()
    for row, members in rows.items():
        assert members[0].x == 0
        for left, right in zip(members, members[1:]):
            assert left.x + left.width == right.x, f"{row}: {left} and {right} do not abut"
        ends.add(members[-1].x + members[-1].width)
    assert len(ends) == 1


def test_no_two_boxes_overlap(placements):
    for index, first in enumerate(placements):
        ax0, ay0, ax1, ay1 = first.box
        for second in placements[index + 1:]:
            bx0, by0, bx1, by1 = second.box
            assert min(ax1, bx1) <= max(ax0, bx0) or min(ay1, by1) <= max(ay0, by0), (first, second)


def test_cells_sit_on_the_site_grid(placements):
    assert all(placement.x % SITE == 0 and placement.width % SITE == 0 for placement in placements)


def test_rows_have_their_orientations(placements):
    rows = by_row(placements)
    assert {placement.orientation for placement in rows["below"]} == {"FS", "S"}
    assert {placement.orientation for placement in rows["above"]} == {"FS", "S"}
    assert {placement.orientation for placement in rows["middle"]} == {"N", "FN"}
    assert {placement.y for placement in rows["below"]} == {-HEIGHT}
    assert {placement.y for placement in rows["middle"]} == {0}
    assert {placement.y for placement in rows["above"]} == {HEIGHT}


def test_library_cells_only_in_the_middle_row(placements):
    assert {placement.row for placement in placements if placement.library} == {"middle"}


def test_both_flips_of_each_library_cell(cells, placements):
    for cell in cells:
        assert {placement.orientation for placement in placements if placement.cell == cell} == {"N", "FN"}


def test_each_library_cell_abuts_its_own_copies(cells, placements):
    for cell in cells:
        pairs = {(left.orientation, right.orientation) for left, right in neighbours(placements)
                 if left.cell == cell and right.cell == cell}
        assert {("N", "FN"), ("FN", "N"), ("N", "N")} <= pairs, cell


@pytest.mark.parametrize("orientation", ["N", "FN"])
def test_each_library_cell_sits_between_kit_cells(cells, placements, orientation):
    middle = by_row(placements)["middle"]
    for cell in cells:
        between = [(middle[index - 1].cell, middle[index + 1].cell) for index in range(1, len(middle) - 1)
                   if middle[index].cell == cell and middle[index].orientation == orientation]
        assert any(plain_kit(left) and plain_kit(right) for left, right in between), cell
        assert (nrows.TAP, nrows.TAP) in between, cell


def test_kit_cells_above_and_below_each_library_cell(placements):
    rows = by_row(placements)
    arrangements = defaultdict(set)
    for cell in (placement for placement in rows["middle"] if placement.library):
        for row in ("below", "above"):
            over = [other for other in rows[row] if other.x < cell.x + cell.width and other.x + other.width > cell.x]
            assert all(not other.library for other in over)
            assert over[0].x <= cell.x and over[-1].x + over[-1].width >= cell.x + cell.width
            assert len({other.cell for other in over}) >= 2
            arrangements[row].add(tuple((other.cell, other.x - cell.x) for other in over))
    assert len(arrangements["below"]) > 1 and len(arrangements["above"]) > 1


def test_every_library_pair_is_placed_edge_to_edge():
    sequence = nrows.middle_sequence(["aqs_a", "aqs_b"])
    pairs = {(left, right) for left, right in zip(sequence, sequence[1:])}
    for left in ("N", "FN"):
        for right in ("N", "FN"):
            assert (("aqs_a", left), ("aqs_b", right)) in pairs
    assert sequence[0][0].startswith(KIT) and sequence[-1][0].startswith(KIT)


# FS row filling

FAKE = {cell: 3 * SITE for cell in nrows.FS_KIT} | {nrows.FILL: SITE}


def test_fs_row_places_a_cell_that_just_fits():
    row = nrows.fs_row("below", 3 * SITE, FAKE, 0)
    assert [placement.cell for placement in row] == [nrows.FS_KIT[0]]


def test_fs_row_fills_where_a_cell_would_stick_out():
    row = nrows.fs_row("below", 2 * SITE, FAKE, 0)
    assert [placement.cell for placement in row] == [nrows.FILL, nrows.FILL]
    assert row[-1].x + row[-1].width == 2 * SITE


# Junctions

def test_junctions_counted_by_hand():
    lib = "aqs_pd2nw_inv_1"
    placements = [
        nrows.Placement(KIT + "inv_1", "middle", "N", 0, 1380),
        nrows.Placement(lib, "middle", "N", 1380, 12420),
        nrows.Placement(KIT + "inv_1", "middle", "FN", 13800, 1380),
        nrows.Placement(KIT + "inv_1", "middle", "N", 15180, 1380),
        nrows.Placement(KIT + "dfxtp_1", "below", "FS", 0, 7360),
        nrows.Placement(KIT + "dfxtp_1", "below", "S", 7360, 7360),
        nrows.Placement(KIT + "fill_1", "below", "FS", 14720, 460),
        nrows.Placement(KIT + "fill_1", "above", "FS", 920, 460),
        nrows.Placement(KIT + "dfxtp_1", "above", "FS", 1380, 7360),
    ]
    # fill_1 above ends where the library cell starts, so it touches at a corner only
    assert nrows.junctions(placements) == {"side": 2, "rail": 3}


def test_junction_needs_a_shared_edge_of_some_length():
    first = nrows.Placement("aqs_pd2nw_inv_1", "middle", "N", 0, 12420)
    assert nrows.touching(first, nrows.Placement(KIT + "fill_1", "above", "FS", 12420, 460)) is None
    assert nrows.touching(first, nrows.Placement(KIT + "fill_1", "above", "FS", 12420 - SITE, 460)) == "rail"
    assert nrows.touching(first, nrows.Placement(KIT + "fill_1", "middle", "N", 12420, 460)) == "side"
    assert nrows.touching(first, nrows.Placement(KIT + "fill_1", "middle", "N", 12420 + SITE, 460)) is None


# Sizes and cell list

MACRO = "MACRO {name}\n  CLASS CORE ;\n  SIZE {width} BY {height} ;\n  SITE unithd ;\nEND {name}\n"


@pytest.mark.parametrize("width, height", [("0.460", "2.720"), ("12.420", "2.720")])
def test_lef_size_on_the_site_grid(width, height):
    text = MACRO.format(name="aqs_case", width=width, height=height)
    assert nrows.lef_sizes(text, ["aqs_case"]) == {"aqs_case": nrows.nm(width)}


@pytest.mark.parametrize("width, height, message", [
    ("0.465", "2.720", "whole number of 0.46 um sites"),
    ("0.455", "2.720", "whole number of 0.46 um sites"),
    ("0.460", "2.725", "not one unithd row"),
    ("0.460", "2.715", "not one unithd row"),
    ("0.4605", "2.720", "finer than 1 nm"),
    ("0.000", "2.720", "whole number of 0.46 um sites"),
])
def test_lef_size_off_the_grid_fails(width, height, message):
    text = MACRO.format(name="aqs_case", width=width, height=height)
    with pytest.raises(nrows.AbutmentError, match=message):
        nrows.lef_sizes(text, ["aqs_case"])


def test_lef_without_the_macro_fails():
    text = MACRO.format(name="aqs_other", width="0.460", height="2.720")
    with pytest.raises(nrows.AbutmentError, match="no SIZE of aqs_case"):
        nrows.lef_sizes(text, ["aqs_case"])


def test_size_of_one_macro_is_not_taken_from_the_next():
    without_size = "MACRO aqs_case\n  CLASS CORE ;\nEND aqs_case\n"
    text = without_size + MACRO.format(name="aqs_other", width="0.460", height="2.720")
    with pytest.raises(nrows.AbutmentError, match="no SIZE of aqs_case"):
        nrows.lef_sizes(text, ["aqs_case"])


def test_missing_lef_fails(tmp_path):
    with pytest.raises(nrows.AbutmentError, match="cannot read"):
        nrows.read_lef(tmp_path / "aqs_none.lef")


def test_library_cells_from_the_signoff_configuration():
    assert "aqs_pd2nw_inv_1" in nrows.library_cells()


@pytest.mark.parametrize("text, message", [
    ("[library]\nlayout = \"x\"\n", "lists no"),
    ("[library\ncells = [\"aqs_pd2nw_inv_1\"]\n", "cannot read"),
])
def test_broken_configuration_fails(tmp_path, text, message):
    config = tmp_path / "aqs.toml"
    config.write_text(text)
    with pytest.raises(nrows.AbutmentError, match=message):
        nrows.library_cells(config)


# Flat GDS

def test_boundaries_in_the_gds_are_the_planned_boxes(flat, placements):
    boxes = sorted((box.left, box.bottom, box.right, box.top) for box in
                   (polygon.bbox() for polygon in shapes(flat, AREA_SC).each()))
    assert boxes == sorted(placement.box for placement in placements)


def test_boundaries_in_the_gds_tile_three_rows(flat, placements):
    boundaries = shapes(flat, AREA_SC)
    length = max(placement.box[2] for placement in placements)
    rows = db.Region(db.Box(0, -HEIGHT, length, 2 * HEIGHT))
    assert sum(polygon.area() for polygon in boundaries.each()) == rows.area()
    assert (boundaries ^ rows).is_empty()


def test_gds_is_flat(flat):
    assert [cell.name for cell in flat.each_cell()] == [nrows.TOP_CELL]


def band(flat, length, y0, y1):
    return shapes(flat, NWELL) & db.Region(db.Box(0, y0, length, y1))


def test_fs_rows_turn_their_wells_away_from_the_n_row(flat, placements):
    length = max(placement.box[2] for placement in placements)
    # the kit's well sits 1.305 to 2.91 um above its VGND, so an FS row holds it on the side of VPWR
    assert (db.Region(db.Box(0, -2000, length, -1500)) - shapes(flat, NWELL)).is_empty()
    assert (db.Region(db.Box(0, 3000, length, 3500)) - shapes(flat, NWELL)).is_empty()
    assert band(flat, length, -1200, -200).is_empty()
    assert band(flat, length, 4300, 5300).is_empty()


def test_library_diode_islands_lie_along_the_shared_vgnd(flat, placements):
    length = max(placement.box[2] for placement in placements)
    islands = band(flat, length, 200, 1100).merged()
    library = [placement for placement in placements if placement.library]
    assert islands.count() == 2 * len(library)
    for island in islands.each():
        assert any(cell.x < island.bbox().left and island.bbox().right < cell.x + cell.width for cell in library)


def test_unknown_orientation_fails(tmp_path, sources):
    placement = nrows.Placement("aqs_pd2nw_inv_1", "middle", "R90", 0, 12420)
    with pytest.raises(nrows.AbutmentError, match="no orientation 'R90'"):
        nrows.build([placement], sources, tmp_path / "nrows.gds")


def test_cell_without_gds_fails(tmp_path):
    placement = nrows.Placement("aqs_pd2nw_inv_1", "middle", "N", 0, 12420)
    with pytest.raises(nrows.AbutmentError, match="no GDS given for aqs_pd2nw_inv_1"):
        nrows.build([placement], {}, tmp_path / "nrows.gds")


def test_gds_without_the_cell_fails(tmp_path, sources):
    placement = nrows.Placement("aqs_pd2nw_inv_1", "middle", "N", 0, 12420)
    with pytest.raises(nrows.AbutmentError, match="holds no cell aqs_pd2nw_inv_1"):
        nrows.build([placement], {"aqs_pd2nw_inv_1": nrows.kit_gds()}, tmp_path / "nrows.gds")


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "aqs_pd2nw_inv_1.gds"
    garbled.write_bytes(bytes(range(256)) * 4)
    placement = nrows.Placement("aqs_pd2nw_inv_1", "middle", "N", 0, 12420)
    with pytest.raises(nrows.AbutmentError, match="cannot read"):
        nrows.build([placement], {"aqs_pd2nw_inv_1": garbled}, tmp_path / "nrows.gds")
