#------------------------------------------------------------------------------
# test_kit.py          Kit cells against the kit's own LEF
#------------------------------------------------------------------------------

import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from synthetic import Macro, lefout

METALS = ("li1", "met1", "met2")

# sky130_fd_sc_hd__buf_1 is left out: its GDS labels VPWR and VGND on li1 as well,
# so its li1 rails become PIN shapes here where the kit's LEF has them in OBS.
CELLS = ["inv_1", "nand2_1", "a21oi_1", "o21ai_0", "mux2_1", "xor2_1", "dfxtp_1"]


@pytest.fixture(scope="module")
def kit():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set; the kit's sky130_fd_sc_hd library is needed")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    library = db.Layout()
    library.read(str(folder / "gds" / "sky130_fd_sc_hd.gds"))
    lef = (folder / "lef" / "sky130_fd_sc_hd.lef").read_text()
    cdl = (folder / "cdl" / "sky130_fd_sc_hd.cdl").read_text()
    return library, lef, cdl


def copied(tmp_path, library, cell):
    layout = db.Layout()
    layout.dbu = library.dbu
    layout.create_cell(cell).copy_tree(library.cell(cell))
    layout.write(str(tmp_path / f"{cell}.gds"))
    return tmp_path / f"{cell}.gds"


def metal_shapes(macro):
    found = {(name, layer): rects
             for name, shapes in macro.pins.items() for layer, rects in shapes.items() if layer in METALS}
    found.update({("OBS", layer): rects for layer, rects in macro.obs.items()})
    return {key: sorted(rects) for key, rects in found.items()}


@pytest.mark.parametrize("name", CELLS)
def test_metal_pins_and_obstructions_match_the_kit(tmp_path, kit, name):
    library, lef, cdl = kit
    cell = f"sky130_fd_sc_hd__{name}"

    gds = copied(tmp_path, library, cell)
    subckt = re.search(rf"(?im)^\.subckt {cell} .*$", cdl).group(0)
    (tmp_path / f"{cell}.spice").write_text(subckt + "\n.ends\n")

    ours = Macro(lefout.abstract(gds, tmp_path / f"{cell}.spice"))
    theirs = Macro(re.search(rf"(?s)MACRO {cell}\n.*?END {cell}\n", lef).group(0))
    assert ours.header["SIZE"] == theirs.header["SIZE"]
    assert metal_shapes(ours) == metal_shapes(theirs)


def test_inverter_wells(tmp_path, kit):
    library, _, _ = kit
    cell = "sky130_fd_sc_hd__inv_1"
    gds = copied(tmp_path, library, cell)
    (tmp_path / "inv.spice").write_text(f".subckt {cell} A VGND VNB VPB VPWR Y\n.ends\n")
    macro = Macro(lefout.abstract(gds, tmp_path / "inv.spice"))
    assert macro.pins["VPB"] == {"nwell": [("-0.190", "1.305", "1.570", "2.910")]}
    assert macro.pins["VNB"] == {"pwell": [("0.000", "0.000", "1.380", "2.720")]}


def test_rails_labelled_on_li1_join_their_pins(tmp_path, kit):
    library, _, cdl = kit
    cell = "sky130_fd_sc_hd__buf_1"
    gds = copied(tmp_path, library, cell)
    (tmp_path / "buf.spice").write_text(re.search(rf"(?im)^\.subckt {cell} .*$", cdl).group(0) + "\n.ends\n")
    macro = Macro(lefout.abstract(gds, tmp_path / "buf.spice"))
    assert set(macro.pins["VPWR"]) == {"li1", "met1"}
    assert set(macro.pins["VGND"]) == {"li1", "met1"}
