#------------------------------------------------------------------------------
# test_nrows_drc.py    Kit DRC on the N-row array and on planted faults
#------------------------------------------------------------------------------

import subprocess
import sys

import klayout.db as db
import pytest

import nrows

SITE = nrows.SITE_WIDTH


def stacked(placements, row, offset=0):
    """A copy of the plan with the first library cell repeated in an FS row, kit fill around it."""
    target = next(placement for placement in placements if placement.library)
    x0 = target.x + offset * SITE
    x1 = x0 + target.width
    covered = [placement for placement in placements
               if placement.row == row and placement.x < x1 and placement.x + placement.width > x0]
    start = min(placement.x for placement in covered)
    end = max(placement.x + placement.width for placement in covered)

    copy = [placement for placement in placements if placement not in covered]
    copy.append(nrows.Placement(target.cell, row, "FS", x0, target.width))
    for x in [*range(start, x0, SITE), *range(x1, end, SITE)]:
        copy.append(nrows.Placement(nrows.FILL, row, "FS", x, SITE))
    return target, copy


def inside(marker, box):
    x0, y0, x1, y1 = (round(value * 1000) for value in marker.box)
    return box[0] <= x0 and x1 <= box[2] and box[1] <= y0 and y1 <= box[3]


def test_aqs_pd2nw_inv_1_passes_in_n_rows(tmp_path):
    result = subprocess.run([sys.executable, str(nrows.ROOT / "tests" / "abutment" / "nrows.py"),
                             "--cells", "aqs_pd2nw_inv_1", "--output", str(tmp_path)],
                            cwd=nrows.ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith("nrows: PASS, 1 library cell, ")
    assert ", 0 markers " in result.stdout
    assert (tmp_path / "nrows.lyrdb").stat().st_size > 0


def test_library_cell_stacked_across_vgnd_is_caught(tmp_path, cells, placements):
    target, copy = stacked(placements, "below")
    _, markers = nrows.check(cells, tmp_path, placements=copy)
    spacing = [marker for marker in markers if marker.rule == "nwell.2a"]
    assert spacing, "no nwell.2a marker between the diode islands across VGND"
    across = (target.x, -300, target.x + target.width, 300)
    assert all(inside(marker, across) for marker in spacing)


@pytest.mark.xfail(strict=True, reason="a library cell in the FS row over another puts its VPWR segments on the "
                                       "other's, where they merge into one legal well; the kit deck finds no marker, "
                                       "and only the stack across VGND breaks a rule")
def test_library_cell_stacked_across_vpwr_is_caught(tmp_path, cells, placements):
    _, copy = stacked(placements, "above")
    _, markers = nrows.check(cells, tmp_path, placements=copy)
    assert markers


def test_extra_nwell_in_a_library_copy_is_caught(tmp_path, cells, placements):
    layout = db.Layout()
    layout.read(str(nrows.ROOT / "build" / "gds" / "aqs_pd2nw_inv_1.gds"))
    planted = db.Box(500, 105, 1340, 945)
    layout.cell("aqs_pd2nw_inv_1").shapes(layout.layer(64, 20)).insert(planted)
    copy = tmp_path / "aqs_pd2nw_inv_1.gds"
    layout.write(str(copy))

    _, markers = nrows.check(cells, tmp_path / "drc", sources={"aqs_pd2nw_inv_1": copy})
    assert {marker.rule for marker in markers} >= {"nwell.2a"}

    # every marker reaches the planted shape of some placed copy
    reached = set()
    for marker in markers:
        for cell in (placement for placement in placements if placement.library):
            x0 = cell.x + planted.left if cell.orientation == "N" else cell.x + cell.width - planted.right
            near = (x0 - 1270, planted.bottom - 1270, x0 + planted.width() + 1270, planted.top + 1270)
            if inside(marker, near):
                reached.add(cell)
                break
        else:
            pytest.fail(f"marker away from the planted shape: {marker}")
    assert len(reached) >= 2
