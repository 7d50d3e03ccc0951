#------------------------------------------------------------------------------
# conftest.py          Layout and netlist of the reference cell
#------------------------------------------------------------------------------

import subprocess
import sys

import pytest

from island_cases import CELL, NETLIST, ROOT


@pytest.fixture(scope="session")
def cell_gds(tmp_path_factory):
    """The reference cell drawn from its committed schematic."""
    gds = tmp_path_factory.mktemp("islands") / f"{CELL}.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / f"{CELL}.py"),
                    "--schematic", str(ROOT / "cells" / f"{CELL}.spice"), "-o", str(gds)],
                   check=True, stdout=subprocess.DEVNULL)
    return gds


@pytest.fixture
def cell_netlist():
    return NETLIST.read_text()
