#------------------------------------------------------------------------------
# conftest.py          Fixtures for the own bench tests
#------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))

TT_MODELS = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]

# Same start-up settings as signoff gives every simulation.
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


@pytest.fixture
def tt_corner(tmp_path):
    """Header, start-up folder and environment of the typical corner, as signoff lays them out."""
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    if not pdk_root.is_dir():
        raise FileNotFoundError(f"sky130A combined models not found at {pdk_root}")

    header = tmp_path / "header.spice"
    lines = ["* tt_025C_1v80",
             ".param MC_MM_SWITCH=0",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1",
             *[f".include {pdk_root / model}" for model in TT_MODELS],
             ".option seed=1",
             ".temp 25",
             ".param vdd=1.8"]
    header.write_text("\n".join(lines) + "\n")

    init = tmp_path / "spice"
    init.mkdir()
    (init / ".spiceinit").write_text(SPICE_INIT)

    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(tmp_path / "run"),
                       SIGNOFF_HEADER=str(header),
                       SIGNOFF_VDD="1.8",
                       SIGNOFF_TEMP="25",
                       SIGNOFF_CORNER="tt_025C_1v80",
                       SIGNOFF_PROCESS="tt",
                       SPICE_USERINIT_DIR=str(init))
    return environment


@pytest.fixture
def cell_netlist(tmp_path):
    """The project's aqs_pd2nw_inv_1 with rs_int=0 on each pd2nw junction.

    The kit's default series resistance (600 pOhm) stops ngspice 45 from
    finding the operating point of this cell, so the tests run a copy with
    the override that the kit's own ESD diode wrapper uses.
    """
    text = (ROOT / "cells" / "aqs_pd2nw_inv_1.spice").read_text()
    copy, count = re.subn(r"^(X\S+\s+\S+\s+\S+\s+sky130_fd_pr__diode_pd2nw_05v5\b.*)$",
                          r"\1 rs_int=0", text, flags=re.MULTILINE)
    if count != 2:
        raise ValueError(f"expected two pd2nw junctions in aqs_pd2nw_inv_1, found {count}")
    path = tmp_path / "aqs_pd2nw_inv_1.spice"
    path.write_text(copy)
    return path
