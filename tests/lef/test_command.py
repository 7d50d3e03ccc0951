#------------------------------------------------------------------------------
# test_command.py      Command line of the LEF writer
#------------------------------------------------------------------------------

import subprocess
import sys

from synthetic import ROOT, SCHEMATIC, lefcase, lefout

WRITER = ROOT / "layout" / "lefout.py"


def run(*arguments):
    return subprocess.run([sys.executable, str(WRITER), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)


def test_writes_the_abstract(tmp_path):
    gds = lefcase().write(tmp_path / "aqs_lefcase.gds")
    output = tmp_path / "aqs_lefcase.lef"
    result = run(gds, SCHEMATIC.relative_to(ROOT), "-o", output)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "" and result.stderr == ""
    assert output.read_text() == lefout.abstract(gds, SCHEMATIC)


def test_rebuild_is_byte_identical(tmp_path):
    gds = lefcase().write(tmp_path / "aqs_lefcase.gds")
    first, second = tmp_path / "first.lef", tmp_path / "second.lef"
    assert run(gds, SCHEMATIC, "-o", first).returncode == 0
    lefcase().write(gds, reverse=True)
    assert run(gds, SCHEMATIC, "-o", second).returncode == 0
    assert first.read_bytes() == second.read_bytes()


def test_garbled_gds_exits_non_zero_and_writes_nothing(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(bytes(range(256)) * 4)
    output = tmp_path / "garbled.lef"
    result = run(gds, SCHEMATIC, "-o", output)
    assert result.returncode == 1
    assert result.stderr.startswith("lefout.py: error: ") and "is not a GDS file" in result.stderr
    assert not output.exists()


def test_failed_rebuild_keeps_the_old_file(tmp_path):
    cell = lefcase()
    gds = cell.write(tmp_path / "aqs_lefcase.gds")
    output = tmp_path / "aqs_lefcase.lef"
    assert run(gds, SCHEMATIC, "-o", output).returncode == 0
    before = output.read_bytes()
    cell.drop_label("Y")
    cell.write(gds)
    result = run(gds, SCHEMATIC, "-o", output)
    assert result.returncode == 1
    assert "no label for the port Y" in result.stderr
    assert output.read_bytes() == before


def test_missing_output_option_is_a_usage_error(tmp_path):
    gds = lefcase().write(tmp_path / "aqs_lefcase.gds")
    result = run(gds, SCHEMATIC)
    assert result.returncode == 2
    assert "-o/--output" in result.stderr


def test_unwritable_output_exits_non_zero(tmp_path):
    gds = lefcase().write(tmp_path / "aqs_lefcase.gds")
    result = run(gds, SCHEMATIC, "-o", tmp_path / "absent" / "aqs_lefcase.lef")
    assert result.returncode == 1
    assert result.stderr.startswith("lefout.py: error: cannot write ")
