#------------------------------------------------------------------------------
# test_geometry.py     Grid, contact and size helpers of the layout set-up
#------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))

import cdc
import sky130


# contacts at 0.34 um pitch: n cuts need n*0.17 + (n-1)*0.17 + 2*end
@pytest.mark.parametrize("length, end, count", [
    (290, 60, 1), (289, 60, 0),
    (630, 60, 2), (629, 60, 1),
    (970, 60, 3), (969, 60, 2),
    (410, 120, 1), (409, 120, 0),
])
def test_contact_count_at_each_limit(length, end, count):
    assert sky130.contact_count(length, end) == count


def test_contact_column_respects_cap_and_grid():
    cuts = sky130.contact_column(0, 1485, 2485, 60, 170, "licon1", most=2)
    assert len(cuts) == 2
    assert all(value % 5 == 0 for cut in cuts for value in cut.xy.flatten())


def test_contact_column_too_short_fails():
    with pytest.raises(ValueError, match="no licon1 fits"):
        sky130.contact_column(0, 0, 289, 60, 170, "licon1")


@pytest.mark.parametrize("value, snapped", [(497.5, 495), (500, 500), (504.9, 500), (-2.5, -5)])
def test_snap_rounds_down_to_5nm(value, snapped):
    assert sky130.snap(value) == snapped


def test_tracks_follow_the_hd_grid():
    assert [sky130.track_x(k) for k in range(3)] == [230, 690, 1150]
    assert [sky130.track_y(k) for k in range(3)] == [170, 510, 850]


@pytest.mark.parametrize("area, perim, shape", [
    (0.16, 1.6, (400, 400)),
    (0.24, 2.2, (800, 300)),
    (0.2389, 2.2, (800, 300)),
])
def test_diode_shape_from_area_and_perimeter(area, perim, shape):
    assert cdc.diode_shape(area, perim) == shape


@pytest.mark.parametrize("area, perim", [(0.2388, 2.2), (0.24, 2.6)])
def test_diode_shape_off_grid_fails(area, perim):
    # 0.8 x 0.3 um is 0.5025% above 0.2388 um2; 1.075 x 0.225 um is 0.78% above 0.24 um2
    with pytest.raises(ValueError, match="no rectangle on the 5 nm grid"):
        cdc.diode_shape(area, perim)


def test_diode_shape_impossible_fails():
    # a square of perimeter 1.6 um holds at most 0.16 um2
    with pytest.raises(ValueError, match="no rectangle"):
        cdc.diode_shape(0.1601, 1.6)


def test_read_sizes(tmp_path):
    sizes = cdc.read_sizes(ROOT / "tests" / "cases" / "layout" / "aqs_pd2nw_inv_1_hand.spice")
    assert sizes["XMN"]["w"] == 0.42
    assert sizes["XD1"]["area"] == 0.16
    assert sizes["XMP0"]["model"] == "sky130_fd_pr__pfet_01v8_hvt"


@pytest.mark.parametrize("text", ["", "* only a comment\n", ".subckt x A Y\nXM1 a b c d sky130_fd_pr__nfet_01v8 w=0.42\n"])
def test_read_sizes_without_subckt_fails(tmp_path, text):
    path = tmp_path / "broken.spice"
    path.write_text(text)
    with pytest.raises(ValueError, match="no .subckt"):
        cdc.read_sizes(path)


def test_read_sizes_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cdc.read_sizes(tmp_path / "none.spice")


def test_island_too_tall_diode_fails():
    with pytest.raises(ValueError, match="does not fit"):
        cdc.island({"w": 400, "h": 770})
