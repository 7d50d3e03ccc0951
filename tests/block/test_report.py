#------------------------------------------------------------------------------
# test_report.py       Block figures on a hand-made DEF
#------------------------------------------------------------------------------

from pathlib import Path

import pytest

import report
from block_paths import CASES, KIT

CASE    = CASES / "clock.def"
LIBRARY = ["aqs_inv_1"]

# The hand-made DEF places aqs_inv_1 at its earlier width of 42 sites.
CASE_LEFS = [str(KIT / "techlef" / "sky130_fd_sc_hd__nom.tlef"), str(KIT / "lef" / "sky130_fd_sc_hd.lef"),
             str(CASES / "aqs_inv_1_42sites.lef")]


@pytest.fixture
def lefs():
    missing = [path for path in CASE_LEFS if not Path(path).is_file()]
    assert not missing, f"LEF files missing: {missing}"
    return CASE_LEFS


def judge(lefs, text=None, tmp_path=None):
    path = CASE
    if text is not None:
        path = tmp_path / "case.def"
        path.write_text(text)
    library = report.read_lef(lefs)
    return report.figures(report.read_def(path, library), library, LIBRARY)


def edited(old, new):
    text = CASE.read_text()
    assert old in text, old
    return text.replace(old, new)


# Figures by hand

def test_areas_by_hand(lefs):
    values, faults = judge(lefs)
    assert not faults
    # two rows of 100 sites of 0.46 um by 2.72 um
    assert values["core_area_um2"] == pytest.approx(250.24)
    # two aqs_inv_1 of 19.32 um and four taps of 0.46 um; the filler does not count
    assert values["cell_area_um2"] == pytest.approx(2 * 19.32 * 2.72 + 4 * 0.46 * 2.72)
    assert values["utilisation_pct"] == pytest.approx(44.00, abs=0.01)
    assert values["placed_cells"] == 6


def test_clock_wiring_by_hand(lefs):
    values, _ = judge(lefs)
    # trunk 3.74 um on met2, two straps of 45.5 um on met3, four vias
    assert values["ACLKP.wire_length_met2_um"] == pytest.approx(3.74)
    assert values["ACLKP.wire_length_met3_um"] == pytest.approx(91.0)
    assert values["ACLKP.wire_length_um"] == pytest.approx(94.74)
    assert values["ACLKP.vias"] == 4
    # trunk 4.42 um, straps of 45.5 um, 0 um (a repeated point) and 45.5 um
    assert values["ACLKN.wire_length_um"] == pytest.approx(95.42)
    assert values["ACLKN.vias"] == 4


def test_orientations(lefs):
    values, _ = judge(lefs)
    assert values["library_row_orients"] == "FS N"
    assert values["aqs_inv_1.row_orients"] == "FS N"


def test_tap_distance_by_hand(lefs):
    values, _ = judge(lefs)
    # u0's p-well reaches only its own row's taps at 0 to 0.46 um and from
    # 27.6 um: the point halfway, 14.03 um, lies 13.57 um from both
    assert values["tap_distance_max_um"] == pytest.approx(13.57)


# Greatest tap distance, in either order

@pytest.mark.parametrize("old, new, cell", [
    ("tap1 sky130_fd_sc_hd__tapvpwrvgnd_1 + PLACED ( 27600 0 )", "tap1 sky130_fd_sc_hd__tapvpwrvgnd_1 + PLACED ( 28060 0 )", "u0"),
    ("tap3 sky130_fd_sc_hd__tapvpwrvgnd_1 + PLACED ( 41400 2720 )", "tap3 sky130_fd_sc_hd__tapvpwrvgnd_1 + PLACED ( 41860 2720 )", "u1"),
])
def test_greatest_tap_distance_either_order(lefs, tmp_path, old, new, cell):
    values, faults = judge(lefs, edited(old, new), tmp_path)
    assert not faults
    assert values["tap_distance_max_cell"] == cell
    assert values["tap_distance_max_um"] == pytest.approx(13.80)


@pytest.mark.parametrize("x, fails", [(30360, False), (30820, True)])
def test_tap_distance_limit(lefs, tmp_path, x, fails):
    # u0's farthest p-well point from taps at 0.46 um and x: 14.95 um, then 15.18 um
    text = edited("PLACED ( 27600 0 )", f"PLACED ( {x} 0 )")
    values, faults = judge(lefs, text, tmp_path)
    assert values["tap_distance_max_um"] == pytest.approx((x / 1000 - 0.46) / 2)
    assert any("from a tap" in fault for fault in faults) == fails


# Faults

@pytest.mark.parametrize("old, new, says", [
    ("ROUTED met2 1000 + SHAPE STRIPE ( 1000 0 )", "ROUTED met1 1000 + SHAPE STRIPE ( 1000 0 )", "ACLKP is routed on met1"),
    ("( 18170 4420 ) M2M3_PR", "( 18170 4420 ) M1M2_PR", "ACLKN is routed on met1 via"),
    ("NEW met3 340 + SHAPE STRIPE ( 500 3740 )", "NEW met4 340 + SHAPE STRIPE ( 500 3740 )", "ACLKP is routed on met4"),
    ("- u1 aqs_inv_1 + PLACED ( 14260 2720 ) FS", "- u1 sky130_fd_sc_hd__inv_1 + PLACED ( 14260 2720 ) FS", "not in both N and FS"),
    ("- u1 aqs_inv_1 + PLACED ( 14260 2720 ) FS", "- u1 aqs_inv_1 + PLACED ( 14260 2720 ) N", "u1 (aqs_inv_1) is N in a row of orientation FS"),
    ("- u1 aqs_inv_1 + PLACED ( 14260 2720 ) FS", "- u1 aqs_inv_1 + PLACED ( 14260 2000 ) FS", "u1 (aqs_inv_1) lies in no row"),
])
def test_faults(lefs, tmp_path, old, new, says):
    _, faults = judge(lefs, edited(old, new), tmp_path)
    assert any(says in fault for fault in faults), faults


# Inputs that cannot be read

@pytest.mark.parametrize("old, new, says", [
    ("END DESIGN", "", "cut off"),
    ("NEW met2 0 + SHAPE STRIPE ( 1000 1020 ) M2M3_PR", "NEW met2 0 + SHAPE STRIPE ( 1000 1020 ) M9M10_PR", "via M9M10_PR is in no LEF"),
    ("( 1000 0 ) ( 1000 3740 )", "( 1000 0 ) ( 1000 ) ", "garbled point"),
    ("( 500 1020 ) ( 46000 1020 )", "( * 1020 ) ( 46000 1020 )", "a first point with *"),
    ("+ ROUTED met2 1000 + SHAPE STRIPE", "+ ROUTED met2 1000 + SHAPE STRIPE 17", "cannot read '17'"),
    ("- ACLKN ( PIN ACLKN )", "- ACLKX ( PIN ACLKN )", "has no net ACLKN"),
    ("- u0 aqs_inv_1 + PLACED ( 4600 0 ) N", "- u0 aqs_inv_1 + UNPLACED", "not placed"),
    ("- u0 aqs_inv_1 +", "- u0 aqs_nocell_1 +", "no LEF holds aqs_nocell_1"),
    ("( 1000 0 ) ( 1000 3740 )", "( 1000 0 ) ( 1000 3740 ", "unbalanced parentheses"),
    ("( 1000 0 ) ( 1000 3740 )", "( 1000 0 ) ( 1000 37x0 )", "net ACLKP: invalid literal"),
    ("ROW ROW_1 unithd", "ROW ROW_1 unithddbl", "rows on sites unithd unithddbl"),
    ("ROW ROW_1 unithd", "ROW ROW_1 nosite", "one site of the LEF expected"),
])
def test_unreadable_def_fails(lefs, tmp_path, old, new, says):
    with pytest.raises(report.ReportError, match=says.replace("*", r"\*").replace("(", r"\(")):
        judge(lefs, edited(old, new), tmp_path)


def test_missing_files_fail(lefs, tmp_path):
    with pytest.raises(report.ReportError, match="no DEF"):
        report.read_def(tmp_path / "absent.def", report.read_lef(lefs))
    with pytest.raises(report.ReportError, match="no LEF"):
        report.read_lef([tmp_path / "absent.lef"])
    cut = tmp_path / "cut.lef"
    cut.write_text("MACRO aqs_cut\n  CLASS CORE ;\n  SIZE 0.46 BY 2.72 ;\n")
    with pytest.raises(report.ReportError, match="ends inside MACRO aqs_cut"):
        report.read_lef([cut])
    with pytest.raises(report.ReportError, match="holds no run_time_s"):
        (tmp_path / "flow.txt").write_text("design aqs_slice\n")
        report.run_time(tmp_path / "flow.txt")


def test_patch_rectangles_count_their_layer(lefs, tmp_path):
    text = edited("( 18170 4420 ) M2M3_PR ;", "( 18170 4420 ) M2M3_PR\n      NEW met1 ( 18170 4420 ) RECT ( -70 -140 70 140 ) ;")
    values, faults = judge(lefs, text, tmp_path)
    assert values["ACLKN.wire_length_um"] == pytest.approx(95.42)
    assert any("ACLKN is routed on met1" in fault for fault in faults)


def test_report_file_only_without_faults(lefs, tmp_path):
    output = tmp_path / "report.txt"
    text = edited("ROUTED met2 1000 + SHAPE STRIPE ( 1000 0 )", "ROUTED met1 1000 + SHAPE STRIPE ( 1000 0 )")
    (tmp_path / "bad.def").write_text(text)
    config = str(CASES / "library.toml")
    assert report.main([str(tmp_path / "bad.def"), "--config", config, "--lef", *lefs, "-o", str(output)]) == 1
    assert not output.exists()
    assert report.main([str(CASE), "--config", config, "--lef", *lefs, "-o", str(output)]) == 0
    assert "ACLKP.wire_length_um" in output.read_text()
