#------------------------------------------------------------------------------
# test_nrows_report.py Verdict of the abutment check on its report
#------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

import nrows

CASES = Path(__file__).resolve().parents[1] / "cases" / "abutment"


# Report database

def test_report_without_markers_passes(cells, placements):
    markers = nrows.read_report(CASES / "clean.lyrdb")
    assert markers == []
    status, lines = nrows.summary(cells, placements, markers, CASES / "clean.lyrdb")
    assert status == 0
    assert lines[-1].startswith("nrows: PASS, 1 library cell, ")
    assert ", 0 markers " in lines[-1]


def test_report_with_one_marker_fails(cells, placements):
    markers = nrows.read_report(CASES / "one_marker.lyrdb")
    assert [marker.rule for marker in markers] == ["nwell.2a"]
    assert markers[0].box == (4.095, -0.105, 6.895, 0.105)
    status, lines = nrows.summary(cells, placements, markers, CASES / "one_marker.lyrdb")
    assert status == 1
    assert lines[0] == ("  nwell.2a at (4.095, -0.105; 6.895, 0.105) um, touching "
                        "aqs_pd2nw_inv_1 N at x=1.38; sky130_fd_sc_hd__dfxtp_1 FS at x=3.68")
    assert lines[-1].startswith("nrows: FAIL, ") and ", 1 markers " in lines[-1]


@pytest.mark.parametrize("name, message", [
    ("missing.lyrdb", "no DRC report at"),
    ("empty.lyrdb", "is empty"),
    ("garbled.lyrdb", "is not readable XML"),
    ("not_a_report.lyrdb", "not a KLayout report database"),
    ("no_categories.lyrdb", "holds no rule categories"),
])
def test_unusable_report_fails(name, message):
    with pytest.raises(nrows.ReportError, match=message):
        nrows.read_report(CASES / name)


def test_marker_without_a_rule_fails(tmp_path):
    text = (CASES / "one_marker.lyrdb").read_text().replace("<category>'nwell.2a'</category>", "<category/>")
    report = tmp_path / "nrows.lyrdb"
    report.write_text(text)
    with pytest.raises(nrows.ReportError, match="marker without a rule"):
        nrows.read_report(report)


@pytest.mark.parametrize("where", [
    "edge-pair: (4.095,-0.105;6.895,-0.105)|(6.895,0.105;4.095,0.105)",
    "edge-pair: (6.895,0.105;4.095,0.105)|(4.095,-0.105;6.895,-0.105)",
])
def test_marker_box_spans_both_edges_in_either_order(where):
    assert nrows.coordinates(where) == (4.095, -0.105, 6.895, 0.105)


def test_marker_without_coordinates_is_still_printed(placements):
    marker = nrows.Marker("nwell.2a", "text: 'no place'", nrows.coordinates("text: 'no place'"))
    assert nrows.describe(marker, placements) == "nwell.2a: text: 'no place'"


# Command line with the DRC run replaced by a case report

def run_with_report(monkeypatch, tmp_path, case):
    def copied(gds, report, deck=None):
        if (CASES / case).exists():
            shutil.copyfile(CASES / case, report)
        return report

    monkeypatch.setattr(nrows, "run_drc", copied)
    return nrows.main(["--cells", "aqs_pd2nw_inv_1", "--output", str(tmp_path)])


def test_command_passes_on_a_clean_report(monkeypatch, tmp_path, capsys):
    assert run_with_report(monkeypatch, tmp_path, "clean.lyrdb") == 0
    output = capsys.readouterr().out
    assert output.count("\n") == 1 and "0 markers" in output


def test_command_fails_on_one_marker(monkeypatch, tmp_path, capsys):
    assert run_with_report(monkeypatch, tmp_path, "one_marker.lyrdb") == 1
    output = capsys.readouterr().out
    assert "nwell.2a at (4.095, -0.105; 6.895, 0.105) um" in output
    assert "nrows: FAIL" in output


@pytest.mark.parametrize("case, message", [
    ("missing.lyrdb", "no DRC report at"),
    ("empty.lyrdb", "is empty"),
    ("garbled.lyrdb", "is not readable XML"),
    ("no_categories.lyrdb", "holds no rule categories"),
])
def test_command_fails_on_an_unusable_report(monkeypatch, tmp_path, capsys, case, message):
    assert run_with_report(monkeypatch, tmp_path, case) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_command_fails_on_an_unknown_cell(tmp_path, capsys):
    assert nrows.main(["--cells", "aqs_none_1", "--output", str(tmp_path)]) == 2
    assert "cannot read build/lef/aqs_none_1.lef" in capsys.readouterr().err


# DRC run

def test_missing_deck_fails(tmp_path):
    with pytest.raises(nrows.AbutmentError, match="no KLayout DRC deck"):
        nrows.run_drc(tmp_path / "nrows.gds", tmp_path / "nrows.lyrdb", deck=tmp_path / "none.drc")


def test_crashing_deck_fails(tmp_path):
    deck = tmp_path / "crash.drc"
    deck.write_text("raise 'planted crash'\n")
    with pytest.raises(nrows.AbutmentError, match="klayout DRC exited with"):
        nrows.run_drc(tmp_path / "nrows.gds", tmp_path / "nrows.lyrdb", deck=deck)


def test_deck_that_writes_no_report_fails(tmp_path):
    deck = tmp_path / "silent.drc"
    deck.write_text("log('nothing checked')\n")
    report = tmp_path / "nrows.lyrdb"
    shutil.copyfile(CASES / "clean.lyrdb", report)
    nrows.run_drc(tmp_path / "nrows.gds", report, deck=deck)
    # a report left by an earlier run must not stand in for this one
    with pytest.raises(nrows.ReportError, match="no DRC report at"):
        nrows.read_report(report)
