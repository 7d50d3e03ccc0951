#------------------------------------------------------------------------------
# test_stage.py        Stage generator: sizes, refusals and two-high networks
#------------------------------------------------------------------------------

import importlib
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "layout"
HAND = CASES / "aqs_inv_1_hand.spice"
GENERATOR = ROOT / "layout" / "aqs_inv_1.py"

sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(CASES))

import stage  # noqa: E402


def generate(tmp_path, text):
    schematic = tmp_path / "aqs_inv_1.spice"
    schematic.write_text(text)
    gds = tmp_path / "aqs_inv_1.gds"
    result = subprocess.run([sys.executable, str(GENERATOR), "--schematic", str(schematic), "-o", str(gds)],
                            capture_output=True, text=True)
    return result, gds


def resized(**sizes):
    """The hand schematic with new w and l (um) for the named devices."""
    lines = []
    for line in HAND.read_text().splitlines(keepends=True):
        words = line.split()
        if words and words[0] in sizes:
            w, l = sizes[words[0]]
            line = " ".join(words[:6] + [f"w={w}", f"l={l}", "m=1"]) + "\n"
        lines.append(line)
    return "".join(lines)


def read_gds(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(layer, datatype):
        return db.Region(top.shapes(layout.find_layer(layer, datatype))).merged()

    return region


def gate_widths(gds):
    """Total gate width (nm) by row and gate length."""
    region = read_gds(gds)
    gates = region(66, 20) & region(65, 20)
    nwell = region(64, 20)
    totals = defaultdict(int)
    for gate in gates.each():
        box = gate.bbox()
        row = "p" if nwell.interacting(db.Region(box)).count() else "n"
        totals[row, box.width()] += box.height()
    return dict(totals)


def shared_contacts(gds):
    """(nfet gate length, pfet gate length) of each gate row contact whose poly lies on a gate below and above."""
    region = read_gds(gds)
    gates = region(66, 20) & region(65, 20)
    found = []
    for cut in region(66, 44).each():
        box = cut.bbox()
        if box.center().y != 1190:
            continue
        pad = db.Box(box.left - 50, 0, box.right + 50, 2720)
        lengths = {"n": [], "p": []}
        for gate in gates.each():
            span = gate.bbox()
            if span.left <= pad.left and pad.right <= span.right:
                lengths["p" if span.bottom > 1190 else "n"].append(span.width())
        if lengths["n"] and lengths["p"]:
            found.append((max(lengths["n"]), max(lengths["p"])))
    return sorted(found)


#------------------------------------------------------------------------------
# Sizes as drawn
#------------------------------------------------------------------------------

# pull-up 2 x 0.8 and D1 3 x 0.935; D2 4 x 0.655 and the pull-down 1 x 0.5 at
# L = 0.3; each capacitor one finger
def test_hand_sizes_drawn_finger_by_finger(tmp_path):
    result, gds = generate(tmp_path, HAND.read_text())
    assert result.returncode == 0, result.stderr
    assert gate_widths(gds) == {("p", 150): 2 * 800 + 3 * 935, ("n", 150): 4 * 655, ("n", 300): 500,
                                ("n", 1000): 650, ("n", 1200): 650, ("p", 1440): 930, ("p", 1600): 930}


# Each clock's capacitors share one gate contact between the rows.
def test_capacitors_of_one_clock_share_a_gate_contact(tmp_path):
    result, gds = generate(tmp_path, HAND.read_text())
    assert result.returncode == 0, result.stderr
    assert shared_contacts(gds) == [(1000, 1440), (1200, 1600)]


# XCNP at L = 20.1 um takes 95 steps from step 22 and ends the pfet row at
# step 117: 117 x 0.215 + 0.52 = 25.675 um, 56 sites. At 20.2 um it takes 96
# steps and the cell would be 25.89 um, 57 sites.
@pytest.mark.parametrize("length, sites", [(20.1, 56), (20.2, None)])
def test_width_stops_at_the_latchup_limit(tmp_path, length, sites):
    result, gds = generate(tmp_path, resized(XCNP=(0.93, length)))
    if sites:
        assert result.returncode == 0, result.stderr
        layout = db.Layout()
        layout.read(str(gds))
        assert layout.top_cell().bbox_per_layer(layout.find_layer(236, 0)).width() == sites * 460
    else:
        assert result.returncode == 1
        assert "a tapless cell of 57 sites is wider than the 56 sites" in result.stderr
        assert not gds.exists()


#------------------------------------------------------------------------------
# Refusals of the schematic
#------------------------------------------------------------------------------

XD1_LINE = "XD1  Y  Y  DP    VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=3\n"
XMN_SIZE = "w=0.5   l=0.3  m=1"


@pytest.mark.parametrize("change, message", [
    ((XD1_LINE, ""), "the schematic has no device XD1"),
    (("XCPP VPWR ACLKP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.93 l=1.44 m=1\n", ""),
     "the schematic has no device XCPP"),
    (("XCNP VPWR ACLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt", "XCNP VPWR ACLKN VPWR VPB sky130_fd_pr__nfet_01v8"),
     "XCNP is the capacitor, which must be a pfet_01v8_hvt"),
    ((XMN_SIZE, "w=three l=0.3 m=1"), "'three' is not a number"),
    (("w=0.65 l=1.2  m=1", "w=0.65 m=1"), "XCNN gives no l"),
    ((XMN_SIZE, "w=0.41  l=0.3  m=1"), "XMN has fingers 410 nm wide; the nfet_01v8 row takes 420 to 655 nm"),
    ((XMN_SIZE, "w=0.66  l=0.3  m=1"), "XMN has fingers 660 nm wide; the nfet_01v8 row takes 420 to 655 nm"),
    ((XMN_SIZE, "w=0.5   l=0.1  m=1"), "XMN has a gate 100 nm long, shorter than the kit's 150 nm"),
    ((XMN_SIZE, "w=0.5   l=0.3  m=1.5"), "XMN has m = 1.5, not a whole number of fingers"),
    (("w=0.93 l=1.44 m=1", "w=0.93 l=0.2  m=1"), "the gate contact of ACLKP does not fit on gates 1000 and 200 nm long"),
    ((XD1_LINE, XD1_LINE + "XEX  Y  Y  DP    VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15\n"),
     "the description leaves out XEX"),
    (("XD2  Y  Y  DN", "XD2  Y  VGND DN"), "XD2 is no diode, its gate VGND is on neither terminal"),
    (("XD2  Y  Y  DN", "XD2  Y  DN DN"), "D1 and D2 of stage 1 sit on Y and DN"),
    (("XMN  DN A  ACLKN", "XMN  DN A  VGND "), "XMN do not run in parallel from ACLKN"),
    ((".subckt aqs_inv_1", ".subckt aqs_other"), "holds no .subckt aqs_inv_1"),
])
def test_generator_refuses_missing_or_garbled_sizes(tmp_path, change, message):
    result, gds = generate(tmp_path, HAND.read_text().replace(*change))
    assert result.returncode == 1
    assert result.stderr.startswith("aqs_inv_1.py: error: ") and message in result.stderr, result.stderr
    assert not gds.exists()


def test_generator_names_a_missing_schematic(tmp_path):
    result = subprocess.run([sys.executable, str(GENERATOR), "--schematic", str(tmp_path / "none.spice"),
                             "-o", str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert result.returncode == 1 and "cannot read the schematic" in result.stderr and "No such file" in result.stderr

#------------------------------------------------------------------------------
# Refusals of the description
#------------------------------------------------------------------------------


INVERTER = stage.Stage(pull_up=[["XMP"]], pull_down=[["XMN"]], d1="XD1", d2="XD2")
CAPACITORS = {"ACLKP": ("XCPN", "XCPP"), "ACLKN": ("XCNN", "XCNP")}


def described(stages=None, capacitors=None, name="aqs_inv_1"):
    return stage.Cell(name=name, stages=[INVERTER] if stages is None else stages,
                      capacitors=CAPACITORS if capacitors is None else capacitors)


def test_inverter_description_draws():
    design, labels = stage.build(described(), HAND)
    assert design.name == "aqs_inv_1" and [text for _, _, text, _, _ in labels] == ["VNB", "VPB"]


@pytest.mark.parametrize("cell, message", [
    (described([stage.Stage(pull_up=[["XMP", "XD1", "XMN"]], pull_down=[["XMN"]], d1="XD1", d2="XD2")]),
     "pull-up, branch 1 is 3 devices high; a network may be at most 2 high"),
    (described([stage.Stage(pull_up=[["XMP"]], pull_down=[[("XMN",), "XCNN", "XCPN"]], d1="XD1", d2="XD2")]),
     "pull-down, branch 1 is 3 devices high"),
    (described([stage.Stage(pull_up="XMP", pull_down=[["XMN"]], d1="XD1", d2="XD2")]),
     "pull-up is not a list of parallel branches"),
    (described([stage.Stage(pull_up=[[7]], pull_down=[["XMN"]], d1="XD1", d2="XD2")]),
     "position 1: '7' is neither a device name nor a list of parallel device names"),
    (described([stage.Stage(pull_up=[["XMP"]], pull_down=[[]], d1="XD1", d2="XD2")]),
     "pull-down, branch 1 is not a list of series devices"),
    (described([stage.Stage(pull_up=[["XMP"]], pull_down=[["XMN"]], d1=None, d2="XD2")]), "names no D1"),
    (described([]), "aqs_inv_1 describes no stage"),
    (described(stages=["XMP"]), "stage 1 is not a stage.Stage"),
    (described(capacitors={"ACLKP": ("XCPN", "XCPP")}), "capacitors must map ACLKP and ACLKN"),
    (described(capacitors={"ACLKP": ("XCPN",), "ACLKN": ("XCNN", "XCNP")}), "the capacitors of ACLKP are not"),
    (described([stage.Stage(pull_up=[["XMP"]], pull_down=[["XMN"]], d1="XD1", d2="XD1")]), "XD1 named more than once"),
    (described(name="aqs inv"), "cell name 'aqs inv' is not a name"),
    ("aqs_inv_1", "the description is not a stage.Cell"),
])
def test_garbled_or_missing_description_is_refused(cell, message):
    with pytest.raises(stage.DescriptionError, match=message.replace("(", r"\(").replace(".", r"\.")):
        stage.build(cell, HAND)


def test_description_against_a_schematic_of_other_kinds():
    swapped = described([stage.Stage(pull_up=[["XMN"]], pull_down=[["XMP"]], d1="XD1", d2="XD2")])
    with pytest.raises(stage.DescriptionError, match="XMN is the pull-up, which must be a pfet_01v8_hvt"):
        stage.build(swapped, HAND)

#------------------------------------------------------------------------------
# Two-high networks with parallel branches, checked by signoff
#------------------------------------------------------------------------------


@pytest.fixture(scope="module")
def stage_cells(tmp_path_factory):
    """A folder with both test cells drawn, their LEF, and the drawn checks' configuration."""
    folder = tmp_path_factory.mktemp("stagecase")
    for part in ("cells", "gds", "lef", "signoff"):
        (folder / part).mkdir()
    shutil.copy(CASES / "stagecase.toml", folder / "signoff" / "stagecase.toml")
    for name in ("aqs_stagecase_xor", "aqs_stagecase_xor2s"):
        schematic = folder / "cells" / f"{name}.spice"
        shutil.copy(CASES / f"{name}.spice", schematic)
        design, labels = stage.build(importlib.import_module(name).CELL, schematic)
        stage.sky130.write_design(design, folder / "gds" / f"{name}.gds", labels)
        subprocess.run([sys.executable, str(ROOT / "layout" / "lefout.py"), str(folder / "gds" / f"{name}.gds"),
                        str(schematic), "-o", str(folder / "lef" / f"{name}.lef")], check=True)
    return folder


def test_two_high_networks_pass_the_drawn_checks(stage_cells):
    result = subprocess.run(["signoff", "run", "signoff/stagecase.toml", "--only", "drc,lvs,lef,abutment"],
                            cwd=stage_cells, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    lines = result.stdout.strip().splitlines()
    checks = {line.split()[1]: line.split()[0] for line in lines if line.split() and line.split()[0] in
              ("PASS", "FAIL", "OPEN", "N/A")}
    assert checks == {"drc": "PASS", "lvs": "PASS", "lef": "PASS", "abutment": "PASS"}, result.stdout
    assert lines[-1].startswith("SIGNOFF PARTIAL"), result.stdout


# The complex stage needs met2 between contacts of one net that the gate
# contact row cannot join; the two-stage cell shares A and B across stages.
@pytest.mark.parametrize("name, nets", [("aqs_stagecase_xor", {"B", "BN"}), ("aqs_stagecase_xor2s", {"A", "B"})])
def test_nets_across_the_gate_row_join_on_met2(name, nets):
    stages, capacitors = stage.check(importlib.import_module(name).CELL)
    ports, devices = stage.read_schematic(CASES / f"{name}.spice", name)
    bound, pairs = stage.bind(stages, capacitors, devices, name)
    layout, _ = stage.plan_cell(name, bound, pairs, ports)
    assert {net for net, _, _ in layout.plan.jumps} == nets
