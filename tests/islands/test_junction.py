#------------------------------------------------------------------------------
# test_junction.py     Island junction capacitance against a hand calculation
#------------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

import benchlib
import islands

# ps2nw model card: cj in F/m2 and cjsw in F/m, scaled to F/um2 and F/um, so
# an instance's area is in um2 and its pj in um
CJ   = 9.155e-5 * 1e-12
MJ   = 0.4509
PB   = 0.5348
CJSW = 5.822e-10 * 1e-6
MJSW = 0.2433
PHP  = 0.5348

# ajunction_mult and pjunction_mult of corners/<process>/nonfet.spice
MULTIPLIERS = {"tt": (0.98286, 0.98954), "ss": (1.1178, 1.0401)}

REVERSE_V = (0.9, 1.8)
FREQUENCY = 1e6
TOLERANCE = 0.02

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def hand_capacitance(process, area, perimeter, volts):
    area_mult, perimeter_mult = MULTIPLIERS[process]
    return (CJ * area_mult * area * (1 + volts / PB) ** -MJ
            + CJSW * perimeter_mult * perimeter * (1 + volts / PHP) ** -MJSW)


def junction_cards(text):
    return [line.split() for line in text.splitlines() if line.startswith("Dnwell")]


def measured(process, cards, folder):
    """Small-signal C of each junction card at each reverse bias, with the kit's corner loaded as signoff does."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not kit.is_file():
        raise FileNotFoundError(f"no kit library {kit}")

    # The corners run at 25 C, 2 C below the model's nominal temperature,
    # where tlevc=1 lowers cj by 0.3% and cjsw by 0.2%; the hand figure
    # leaves that out.
    lines = [f"* island junctions at {process}", f".lib {kit} {process}", ".temp 25",
             islands.junction_model(process)]
    names = []
    for card in cards:
        for volts in REVERSE_V:
            index = len(names)
            lines += [f"V{index} n{index} 0 dc {volts} ac 1",
                      f"D{index} 0 n{index} {' '.join(card[3:])}"]
            names.append(f"c{index}")
    commands = [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    commands += [f"let {name} = -imag(i(v{index}))/(2*pi*{FREQUENCY:g})" for index, name in enumerate(names)]
    commands.append("print " + " ".join(names))
    deck = "\n".join(lines) + "\n" + benchlib.control_block(*commands) + ".end\n"

    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "junction.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "junction.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    (folder / "junction.log").write_text(result.stdout)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}, see {folder / 'junction.log'}"
    benchlib.check_output(result.stdout, str(folder / "junction.sp"))
    values = benchlib.parse_figures(result.stdout, names)
    return [values[name] for name in names]


@pytest.mark.parametrize("process", ["tt", "ss"])
def test_junction_matches_hand_calculation(process, cell_gds, cell_netlist, tmp_path):
    text, count = islands.add_junctions(cell_netlist, cell_gds)
    cards = junction_cards(text)
    assert len(cards) == count == 2

    simulated = iter(measured(process, cards, tmp_path))
    for card in cards:
        values = dict(word.split("=") for word in card[4:])
        area, perimeter = float(values["area"]), float(values["pj"])
        for volts in REVERSE_V:
            hand = hand_capacitance(process, area, perimeter, volts)
            farads = next(simulated)
            assert farads == pytest.approx(hand, rel=TOLERANCE), f"{card[0]} at {volts} V reverse"

            # The check catches a swapped area and perimeter or a factor of 2.
            swapped = hand_capacitance(process, perimeter, area, volts)
            assert abs(farads / swapped - 1) > 2 * TOLERANCE
            assert abs(farads / (2 * hand) - 1) > 2 * TOLERANCE
            assert abs(farads / (hand / 2) - 1) > 2 * TOLERANCE
