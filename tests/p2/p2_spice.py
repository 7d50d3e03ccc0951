#------------------------------------------------------------------------------
# p2_spice.py          Kit header and ngspice runs for the P2 tests
#------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "p2"
sys.path.insert(0, str(ROOT / "bench"))

import configuration                # noqa: E402

KIT = configuration.KIT

# The case decks name the kit where this machine keeps it.
CASE_KIT = "/opt/pdk/sky130A/libs.tech/combined"

CORNERS = {
    "tt_025C_1v80": ("tt", 1.8, 25),
    "ss_025C_1v60": ("ss", 1.6, 25),
}

SPICEINIT = (CASES / ".spiceinit").read_text()

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"unable to open|no such vector|could not be simulated", re.IGNORECASE | re.MULTILINE)
FIGURE  = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.MULTILINE)


#------------------------------------------------------------------------------
# Kit header
#------------------------------------------------------------------------------

def kit_header(corner):
    process, vdd, temp = CORNERS[corner]
    lines = list(configuration.kit_section(KIT / "sky130.lib.spice", process))
    lines += [".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def case_deck(name, corner="tt_025C_1v80"):
    """A case deck with its kit paths and corner set for this run."""
    text = (CASES / name).read_text().replace(CASE_KIT, str(KIT))
    process, vdd, _ = CORNERS[corner]
    if process != "tt":
        text = text.replace("parameters_fet_tt", f"parameters_fet_{process}")
        text = text.replace("corners/tt.spice", f"corners/{process}.spice")
        text = text.replace("corners/tt/", f"corners/{process}/")
        text = text.replace(".param vdd=1.8", f".param vdd={vdd}")
    return text


def with_option(deck, option):
    """Put an .option line just ahead of the deck's .control block."""
    if "\n.control\n" not in deck:
        raise AssertionError("deck has no .control block")
    return deck.replace("\n.control\n", f"\n.option {option}\n.control\n", 1)


#------------------------------------------------------------------------------
# ngspice
#------------------------------------------------------------------------------

def run(deck, folder, name):
    """Run a deck in its own folder and return the log.

    A time-point budget that runs out is a result here, not a failure.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0:
        pytest.fail(f"ngspice exited with {result.returncode} on {folder / name}.sp")
    if failure := FAILURE.search(result.stdout):
        pytest.fail(f"ngspice failed on {folder / name}.sp: {failure.group(0).strip()}")
    return result.stdout


def figures(text):
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    return found


def figure(text, name):
    value = figures(text).get(name.lower())
    if value is None or not math.isfinite(value):
        pytest.fail(f"ngspice printed no value for {name}")
    return value
