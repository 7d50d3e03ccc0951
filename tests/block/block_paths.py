#------------------------------------------------------------------------------
# block_paths.py       Paths of the block tests
#------------------------------------------------------------------------------

import os
import sys
import tomllib
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "block"
BLOCK = ROOT / "build" / "block"
KIT   = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
CELLS = tomllib.loads((ROOT / "signoff" / "aqs.toml").read_text())["library"]["cells"]
LEFS  = [KIT / "techlef" / "sky130_fd_sc_hd__nom.tlef", KIT / "lef" / "sky130_fd_sc_hd.lef",
         *[ROOT / "lef" / f"{cell}.lef" for cell in CELLS]]

sys.path.insert(0, str(ROOT / "block"))
