#------------------------------------------------------------------------------
# test_scale.py        Size sweep: points, resizing, bounds and the least point
#------------------------------------------------------------------------------

import csv
import subprocess
import sys
from pathlib import Path

import pytest

import scale

ROOT = Path(__file__).resolve().parents[2]
TT, SS = "tt_025C_1v80", "ss_025C_1v60"
CORNERS = [TT, SS]
SCHEMATIC_RUNS = ["transfer", "balance", "wire"]


#------------------------------------------------------------------------------
# Points
#------------------------------------------------------------------------------

def test_size_reads_fingers_width_and_length():
    size = scale.parse_size(" 3 x 0.935 / 0.15 ", "XD1")
    assert size == scale.Size(3, 0.935, 0.15)
    assert size.total == pytest.approx(2.805)
    assert str(size) == "3 x 0.935 / 0.15"


@pytest.mark.parametrize("text", ["3x0.935", "three x 0.935 / 0.15", "0 x 0.935 / 0.15", "1 x 0 / 0.15", ""])
def test_garbled_size_fails(text):
    with pytest.raises(scale.ScaleError, match="XD1"):
        scale.parse_size(text, "XD1")


def test_points_are_every_combination_in_file_order(tmp_path):
    path = tmp_path / "points.toml"
    path.write_text('[grid]\nXMP = "1 x 0.935 / 0.15"\nXD2 = ["4 x 0.655 / 0.15", "5 x 0.655 / 0.15"]\n'
                    'XMN = ["1 x 0.42 / 0.35", "1 x 0.42 / 0.4"]\n')
    points = scale.read_points(path)
    assert len(points) == 4
    assert [(point["XD2"].fingers, point["XMN"].length) for point in points] == [(4, 0.35), (4, 0.4), (5, 0.35), (5, 0.4)]
    assert all(point["XMP"] == scale.Size(1, 0.935, 0.15) for point in points)


@pytest.mark.parametrize("text, message", [
    ("XMP = 1", "no \\[grid\\]"),
    ("[grid]\n", "no \\[grid\\]"),
    ("[grid]\nXMP = []\n", "XMP lists no size"),
    ("[grid]\nXMP = [\"1 x 0.9\"]\n", "is not fingers x width / length"),
    ("[grid\nXMP = 1\n", "points.toml"),
])
def test_garbled_points_fail(tmp_path, text, message):
    path = tmp_path / "points.toml"
    path.write_text(text)
    with pytest.raises(scale.ScaleError, match=message):
        scale.read_points(path)


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(scale.ScaleError, match="No such file"):
        scale.read_points(tmp_path / "absent.toml")


def test_resize_rewrites_width_length_and_fingers():
    text = "XMN  DN A  ACLKN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1\nXMP DP A ACLKP VPB m\n"
    resized = scale.resize(text, {"XMN": scale.Size(2, 0.5, 0.4)})
    assert resized.splitlines()[0] == "XMN DN A ACLKN VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 m=2"
    assert resized.splitlines()[1] == "XMP DP A ACLKP VPB m"


def test_resize_of_a_device_the_schematic_lacks_fails():
    with pytest.raises(scale.ScaleError, match="has no device XD9"):
        scale.resize("XMN DN A ACLKN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.35\n", {"XD9": scale.Size(1, 0.5, 0.15)})


#------------------------------------------------------------------------------
# Bounds
#------------------------------------------------------------------------------

def passing():
    figures = {}
    for corner in CORNERS:
        figures[("transfer", corner)] = {"stated_margin_mv": 55.0, "step_slack_mv": 55.0}
        figures[("balance", corner)] = {"mismatch_pct": 5.0, "rise_ps": 1200.0, "fall_ps": 1100.0}
        figures[("wire", corner)] = {"rise_ps": 8000.0, "fall_ps": 6000.0}
        figures[("clockload", corner)] = {"ratio_max": 0.98, "ratio_min": 0.75}
    return figures


def test_point_within_every_bound_misses_nothing():
    assert scale.misses(passing(), CORNERS, SCHEMATIC_RUNS + ["clockload"]) == []


@pytest.mark.parametrize("run, name, corner, inside, outside", [
    ("transfer", "stated_margin_mv", SS, 50.0, 49.99),
    ("transfer", "step_slack_mv", TT, 0.0, -0.01),
    ("balance", "mismatch_pct", TT, 10.0, 10.01),
    ("balance", "rise_ps", SS, 10000.0, 10000.5),
    ("wire", "fall_ps", SS, 10000.0, 10000.5),
    ("wire", "rise_ps", TT, 10000.0, 10000.5),
    ("clockload", "ratio_max", TT, 1.0, 1.0001),
    ("clockload", "ratio_min", SS, 0.733, 0.7329),
])
def test_bounds_hold_at_the_limit_and_fail_just_past_it(run, name, corner, inside, outside):
    figures = passing()
    figures[(run, corner)][name] = inside
    assert scale.misses(figures, CORNERS, SCHEMATIC_RUNS + ["clockload"]) == []
    figures[(run, corner)][name] = outside
    assert scale.misses(figures, CORNERS, SCHEMATIC_RUNS + ["clockload"]) == [f"{run}.{name} {outside:.4g} at {corner}"]


def test_balance_binds_at_tt_only():
    figures = passing()
    figures[("balance", SS)]["mismatch_pct"] = 40.0
    assert scale.misses(figures, CORNERS, SCHEMATIC_RUNS) == []


def test_clock_bounds_only_where_the_clock_bench_ran():
    figures = passing()
    figures[("clockload", TT)]["ratio_max"] = 1.2
    assert scale.misses(figures, CORNERS, SCHEMATIC_RUNS) == []


def test_missing_figure_fails():
    figures = passing()
    del figures[("wire", SS)]["fall_ps"]
    with pytest.raises(scale.ScaleError, match="wire at ss_025C_1v60 printed no fall_ps"):
        scale.misses(figures, CORNERS, SCHEMATIC_RUNS)


def test_bound_on_a_corner_not_run_fails():
    with pytest.raises(scale.ScaleError, match="names corner tt_025C_1v80, which was not run"):
        scale.misses(passing(), [SS], SCHEMATIC_RUNS)


#------------------------------------------------------------------------------
# Least point
#------------------------------------------------------------------------------

SMALL = {"XD2": scale.Size(4, 0.655, 0.15)}
LARGE = {"XD2": scale.Size(5, 0.655, 0.15)}


@pytest.mark.parametrize("results", [[(SMALL, None, []), (LARGE, None, [])], [(LARGE, None, []), (SMALL, None, [])]])
def test_least_gate_width_wins_in_either_order(results):
    assert scale.least(results) is SMALL


@pytest.mark.parametrize("results", [[(LARGE, 15, []), (SMALL, 16, [])], [(SMALL, 16, []), (LARGE, 15, [])]])
def test_fewest_sites_win_before_gate_width_in_either_order(results):
    assert scale.least(results) is LARGE


def test_missing_points_are_passed_over():
    assert scale.least([(SMALL, 15, ["wire.rise_ps 1.2e+04 at ss"]), (LARGE, 16, [])]) is LARGE
    assert scale.least([(SMALL, 15, ["a miss"])]) is None


def test_tie_keeps_the_first():
    other = {"XD2": scale.Size(2, 1.31, 0.15)}
    assert scale.least([(SMALL, 15, []), (other, 15, [])]) is SMALL


#------------------------------------------------------------------------------
# One point on the schematic
#------------------------------------------------------------------------------

def test_one_schematic_point_runs_every_bench(tmp_path):
    points = tmp_path / "points.toml"
    points.write_text('[grid]\nXD2 = "4 x 0.655 / 0.15"\n')
    result = subprocess.run([sys.executable, "bench/scale.py", "signoff/aqs.toml", "aqs_inv_1", "--points",
                             str(points), "--out", str(tmp_path / "out"), "--jobs", "2"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rows = list(csv.DictReader(open(tmp_path / "out" / "scale.csv")))
    assert len(rows) == 1 and rows[0]["XD2"] == "4 x 0.655 / 0.15" and rows[0]["sites"] == ""
    assert float(rows[0][f"transfer.stated_margin_mv.{TT}"]) > 50
    assert "clockload.ratio_max.tt_025C_1v80" not in rows[0]


def test_one_extracted_point_is_drawn_and_loads_its_clocks(tmp_path):
    points = tmp_path / "points.toml"
    points.write_text('[grid]\nXD2 = ["60 x 0.655 / 0.15", "4 x 0.655 / 0.15"]\n')
    result = subprocess.run([sys.executable, "bench/scale.py", "signoff/aqs.toml", "aqs_inv_1", "--points",
                             str(points), "--extracted", "--out", str(tmp_path / "out"), "--jobs", "2"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rows = list(csv.DictReader(open(tmp_path / "out" / "scale.csv")))

    # a point past 56 sites is not drawn, so it misses and runs no bench
    assert len(rows) == 2 and rows[0]["sites"] == "" and rows[0][f"transfer.stated_margin_mv.{TT}"] == ""
    assert rows[0]["misses"].startswith("drawing: ") and "56 sites" in rows[0]["misses"]
    assert not (tmp_path / "out" / "point000" / f"transfer.{TT}").exists()
    rows = rows[1:]

    # the committed sizes, drawn as the cell is
    assert len(rows) == 1 and rows[0]["sites"] == "15"
    assert 0.733 <= float(rows[0][f"clockload.ratio_min.{SS}"]) <= float(rows[0][f"clockload.ratio_max.{TT}"]) <= 1.0
    assert (tmp_path / "out" / "point001" / "project" / "build" / "extracted" / "aqs_inv_1.spice").is_file()
