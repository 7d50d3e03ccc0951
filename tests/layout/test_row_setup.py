#------------------------------------------------------------------------------
# test_row_setup.py    Row templates and grids at their limits
#------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))

import sky130


def shapes(build, params, layer):
    elements, _, _ = build(params)
    return [element.xy for element in elements if element.layer[0] == layer]


#------------------------------------------------------------------------------
# Gate pitch
#------------------------------------------------------------------------------

# one finger needs L + 2 * 0.055 + 0.17 um, rounded up to half poly pitches of 0.215 um
@pytest.mark.parametrize("length, span", [(150, 430), (151, 645), (365, 645), (366, 860), (4000, 4300)])
def test_gate_span_rounds_up_to_half_pitches(length, span):
    assert sky130.gate_span(length) == span


def test_gate_shorter_than_the_kit_fails():
    with pytest.raises(ValueError, match="shorter than the kit's 150 nm"):
        sky130.gate_span(145)

#------------------------------------------------------------------------------
# Finger templates
#------------------------------------------------------------------------------


@pytest.mark.parametrize("build, row, width", [(sky130.nfet, "nfet", 655), (sky130.pfet, "pfet", 935)])
def test_tallest_finger_fits_its_row(build, row, width):
    diff, = shapes(build, {"w": width, "nf": 1}, "diff")
    assert diff[1][1] - diff[0][1] == width
    with pytest.raises(ValueError, match=f"does not fit the {row} row, which holds {width} nm"):
        build({"w": width + 5, "nf": 1})


@pytest.mark.parametrize("build", [sky130.nfet, sky130.pfet])
def test_finger_below_the_library_floor_fails(build):
    assert shapes(build, {"w": 420}, "diff")
    with pytest.raises(ValueError, match="narrower than the library's 420 nm"):
        build({"w": 415})


def test_device_without_fingers_fails():
    with pytest.raises(ValueError, match="at least one finger, not 0"):
        sky130.nfet({"w": 500, "nf": 0})


def test_joined_device_leaves_out_its_first_column():
    _, pins, _ = sky130.nfet({"w": 500, "nf": 2, "first": 1})
    assert sorted(name for name in pins if name.startswith("C")) == ["C1", "C2"]
    assert len(shapes(sky130.nfet, {"w": 500, "nf": 2, "first": 1}, "licon1")) == 2


def test_nfet_top_and_pfet_bottom_stay_on_their_row_edges():
    ndiff, = shapes(sky130.nfet, {"w": 420, "nf": 3}, "diff")
    pdiff, = shapes(sky130.pfet, {"w": 420, "nf": 3}, "diff")
    assert ndiff[1][1] == sky130.NDIFF_Y[1] and pdiff[0][1] == sky130.PDIFF_Y[0]


@pytest.mark.parametrize("build, level", [(sky130.nfet, sky130.LOW_POLY_Y), (sky130.pfet, sky130.HIGH_POLY_Y)])
def test_fingers_join_on_their_poly_level(build, level):
    _, pins, outline = build({"w": 600, "l": 500, "nf": 3})
    strip = pins["G"].xy
    assert (strip[0][1], strip[1][1]) == (level - 75, level + 75)
    assert strip[1][0] - strip[0][0] == 2 * sky130.gate_span(500) + 500
    assert outline[1][0] == 3 * sky130.gate_span(500)


@pytest.mark.parametrize("build, width", [(sky130.nfet, 420), (sky130.nfet, 655), (sky130.pfet, 420), (sky130.pfet, 935)])
def test_contacts_inside_diffusion_and_li1_bars(build, width):
    params = {"w": width, "nf": 2}
    diff, = shapes(build, params, "diff")
    bars = shapes(build, params, "li1")
    for cut in shapes(build, params, "licon1"):
        assert diff[0][1] + 60 <= cut[0][1] and cut[1][1] <= diff[1][1] - 60
        assert diff[0][0] + 40 <= cut[0][0] and cut[1][0] <= diff[1][0] - 40
        assert any(bar[0][1] + 80 <= cut[0][1] and cut[1][1] <= bar[1][1] - 80 for bar in bars)


def test_contact_columns_land_on_the_li1_grid():
    _, pins, _ = sky130.nfet({"w": 500, "l": 1000, "nf": 2})
    grid = sky130.row_grids()["li1"]
    assert [sky130.column_at(grid, pins[f"C{j}"].xy[:, 0].mean()) for j in range(3)] == [0, 6, 12]


def test_gate_contact_reaches_both_poly_levels():
    poly, = shapes(sky130.gatecon, {}, "poly")
    low, high = poly[0][1] + sky130.GATE_ROW_Y, poly[1][1] + sky130.GATE_ROW_Y
    assert low < sky130.LOW_POLY_Y + 75 and high > sky130.HIGH_POLY_Y - 75


def test_gate_contact_keeps_licon_clear_of_both_diffusions():
    cut, = shapes(sky130.gatecon, {}, "licon1")
    assert cut[0][1] + sky130.GATE_ROW_Y - sky130.NDIFF_Y[1] >= 190
    assert sky130.PDIFF_Y[0] - (cut[1][1] + sky130.GATE_ROW_Y) >= 190


def test_poly_levels_keep_poly_spacing():
    assert (sky130.HIGH_POLY_Y - 75) - (sky130.LOW_POLY_Y + 75) >= 210

#------------------------------------------------------------------------------
# Frame
#------------------------------------------------------------------------------


def test_frame_of_three_sites():
    elements, _, outline = sky130.frame({"sites": 3})
    boxes = {element.layer[0]: element.xy.tolist() for element in elements}
    assert boxes["nwell"] == [[-190, 1305], [1570, 2910]]
    assert boxes["prBoundary"] == [[0, 0], [1380, 2720]]
    assert outline.tolist() == [[0, 0], [1380, 2720]]
    assert "tap" not in boxes


def test_frame_without_sites_fails():
    with pytest.raises(ValueError, match="at least one site, not 0"):
        sky130.frame({"sites": 0})


# 56 sites are 25.76 um, the widest whole-site cell under 26 um
def test_frame_at_the_latchup_limit():
    _, _, outline = sky130.frame({"sites": 56})
    assert outline.tolist() == [[0, 0], [25760, 2720]]
    with pytest.raises(ValueError, match="a tapless cell of 57 sites is wider than the 56 sites"):
        sky130.frame({"sites": 57})

#------------------------------------------------------------------------------
# Grids
#------------------------------------------------------------------------------


@pytest.fixture(scope="module")
def grids():
    return sky130.row_grids()


def test_grids_follow_the_poly_pitch_and_hd_tracks(grids):
    assert [grids["placement"][k, 0][0] for k in range(3)] == [0, 215, 430]
    assert [grids["li1_met1"][0, n][1] for n in range(8)] == [170, 510, 850, 1190, 1530, 1870, 2210, 2550]
    assert [grids["met1_met2"][m, 0][0] for m in range(3)] == [230, 690, 1150]
    assert [grids["poly"][0, n][1] for n in range(3)] == [1040, 1190, 1400]
    assert [grids["rail_met1"][1, n].tolist() for n in range(2)] == [[230, 0], [230, 2720]]


def test_rail_route_is_the_kit_rail(grids):
    rail = grids["rail_met1"].route(mn=[[0, 1], [6, 1]])
    assert (rail.hextension, rail.vextension, rail.xy.tolist()) == (0, 240, [[0, 2720], [1380, 2720]])


def test_met2_route_covers_its_via_landings(grids):
    wire = grids["met1_met2"].route(mn=[[1, 1], [1, 6]])
    assert wire.vextension == sky130.VIA_LANDING == 160


@pytest.mark.parametrize("x, at, near, start", [(860, 4, 4, 4), (861, None, 4, 5), (967, None, 4, 5), (968, None, 5, 5)])
def test_columns_of_a_grid(grids, x, at, near, start):
    grid = grids["li1"]
    assert sky130.column_near(grid, x) == near and sky130.column_from(grid, x) == start
    if at is None:
        with pytest.raises(ValueError, match=f"x = {x} nm lies on no vertical track of grid li1"):
            sky130.column_at(grid, x)
    else:
        assert sky130.column_at(grid, x) == at

# the last contact column needs 0.125 + 0.135 um to the cell edge
@pytest.mark.parametrize("right, sites", [(13330, 30), (13540, 30), (13541, 31)])
def test_row_sites_keep_the_edge_margin(right, sites):
    assert sky130.row_sites(right) == sites


def test_grid_vias_take_no_parameters(grids):
    cut = grids["li1_met1"].via(mn=[2, 3])
    layers = sorted(element.layer[0] for element in cut.native_elements.values())
    assert layers == ["li1", "mcon", "met1"] and cut.xy.tolist() == [430, 1190]
    cut = grids["met1_met2"].via(mn=[0, 1])
    assert sorted(element.layer[0] for element in cut.native_elements.values()) == ["met1", "met2", "via"]

#------------------------------------------------------------------------------
# GDS of a routed design
#------------------------------------------------------------------------------


def test_routed_shapes_grow_wires_by_their_extensions_and_label_pins(grids):
    from laygo2.object.database import Design

    design = Design(name="routed", libname="test")
    design.route(grid=grids["li1"], mn=[[2, 3], [6, 3]])
    design.pin(name="A", grid=grids["li1_met1"], mn=[[2, 3], [6, 3]])
    design.via(grid=grids["met1_met2"], mn=[0, 3])
    found = {(layer, purpose): (box.tolist(), text) for layer, purpose, box, text in sky130.routed_shapes(design)}
    assert found[("li1", "drawing")] == ([[345, 1105], [1375, 1275]], None)
    assert found[("met1", "pin")] == ([[430, 1120], [1290, 1260]], "A")
    assert found[("via", "drawing")] == ([[155, 1115], [305, 1265]], None)
