#------------------------------------------------------------------------------
# test_islands.py      n-well islands of the reference cell and refusals
#------------------------------------------------------------------------------

import pytest

from island_cases import CELL, ROOT, write_gds, without_layer

import cdc
import islands
import sky130
from islands import IslandError, add_junctions, corner_multipliers, junction_model, main

JUNCTION = "sky130_fd_pr__model__parasitic__diode_ps2nw"

# Hand calculation from layout/cdc.py for the schematic's diodes of 1.2 um2
# and 5.2 um, drawn 2.0 x 0.6 um:
#   width     = ISLAND_DIODE_X + 2.0 + NWELL_DIFF_ENC = 0.62 + 2.0 + 0.18 = 2.800
#   height    = ISLAND_TOP - ISLAND_BOTTOM            = 1.26 - 0.105     = 1.155
#   area      = 2.8 * 1.155                                               = 3.234 um2
#   perimeter = 2 * (2.8 + 1.155)                                         = 7.910 um
SIZES  = cdc.read_sizes(ROOT / "cells" / f"{CELL}.spice")
DIODE  = cdc.diode_shape(SIZES["XD1"]["area"], SIZES["XD1"]["perim"])
WIDTH  = (cdc.ISLAND_DIODE_X + DIODE[0] + sky130.NWELL_DIFF_ENC) / 1000
HEIGHT = (cdc.ISLAND_TOP - cdc.ISLAND_BOTTOM) / 1000
AREA   = WIDTH * HEIGHT
PERIM  = 2 * (WIDTH + HEIGHT)

# A lone island: n-tap and p+ anode, with no contact and no label.
LONE = [(64, 20, 0, 0, 2000, 1500),
        (65, 44, 300, 300, 470, 1200), (93, 44, 175, 175, 595, 1325),
        (65, 20, 900, 400, 1500, 1000), (94, 20, 775, 275, 1625, 1125), (81, 23, 900, 400, 1500, 1000)]
LONE_NETLIST = """.subckt lone A VNB Y
X1 A Y sky130_fd_pr__diode_pd2nw_05v5 area=0.36 perim=2.4
.ends lone
"""


def junction_cards(text):
    return [line.split() for line in text.splitlines() if JUNCTION in line and not line.startswith("*")]


#------------------------------------------------------------------------------
# Reference cell
#------------------------------------------------------------------------------

def test_hand_calculation_matches_the_stated_sizes():
    assert DIODE == (2000, 600)
    assert AREA == pytest.approx(3.234)
    assert PERIM == pytest.approx(7.91)


def test_two_islands_on_y_and_dn(cell_gds, cell_netlist):
    cell, _, placed = islands.islands(cell_gds, cell_netlist)
    assert cell == CELL
    assert sorted((island.net, island.placed_by) for island in placed) == [("Y", "n-tap"), ("dn", "anode")]
    for island in placed:
        assert island.area_um2 == pytest.approx(AREA, abs=1e-9)
        assert island.perim_um == pytest.approx(PERIM, abs=1e-9)


def test_junctions_from_vnb_before_ends(cell_gds, cell_netlist):
    text, count = add_junctions(cell_netlist, cell_gds)
    assert count == 2
    cards = junction_cards(text)
    assert [card[:4] for card in cards] == [["Dnwell1", "VNB", "Y", JUNCTION], ["Dnwell2", "VNB", "dn", JUNCTION]]
    for card in cards:
        values = dict(word.split("=") for word in card[4:])
        assert float(values["area"]) == pytest.approx(AREA, rel=1e-6)
        assert float(values["pj"]) == pytest.approx(PERIM, rel=1e-6)

    lines = text.splitlines()
    assert lines[lines.index(" ".join(cards[-1])) + 1].startswith(".ends")
    kept = [line for line in lines if JUNCTION not in line and line != "* n-well islands to the substrate"]
    assert kept == cell_netlist.splitlines()


def test_junctions_are_added_once(cell_gds, cell_netlist):
    text, _ = add_junctions(cell_netlist, cell_gds)
    with pytest.raises(IslandError, match="already an island junction"):
        add_junctions(text, cell_gds)


def test_junction_names_stay_clear_of_existing_ones(cell_gds, cell_netlist):
    text = cell_netlist.replace(".ends", "Dnwell1 VNB A sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4\n.ends")
    added, _ = add_junctions(text, cell_gds)
    assert [card[0] for card in junction_cards(added)] == ["Dnwell2", "Dnwell3"]


@pytest.mark.parametrize("process, area, perimeter", [("tt", 0.98286, 0.98954), ("ss", 1.1178, 1.0401)])
def test_multipliers_of_each_corner(process, area, perimeter):
    values = corner_multipliers(process)
    assert list(values.values()) == [area, perimeter]


def test_model_block_with_the_process(cell_gds, cell_netlist):
    text, _ = add_junctions(cell_netlist, cell_gds, "ss")
    lines = text.splitlines()
    assert lines[1:3] == [f".param {JUNCTION}__ajunction_mult=1.1178", f".param {JUNCTION}__pjunction_mult=1.0401"]
    assert lines[3].startswith(".include ") and lines[3].endswith(f"parasitics/{JUNCTION}.model.spice")
    assert text.endswith(add_junctions(cell_netlist, cell_gds)[0])


#------------------------------------------------------------------------------
# Layout refusals
#------------------------------------------------------------------------------

def test_missing_gds(tmp_path, cell_netlist):
    with pytest.raises(IslandError, match="no such GDS file"):
        add_junctions(cell_netlist, tmp_path / "absent.gds")


def test_gds_with_no_island(tmp_path, cell_gds, cell_netlist):
    bare = without_layer(cell_gds, tmp_path / f"{CELL}.gds", 81, 23)
    with pytest.raises(IslandError, match=r"no n-well holds a pd2nw anode"):
        add_junctions(cell_netlist, bare)


def test_island_that_reaches_no_net(tmp_path):
    gds = write_gds(tmp_path / "lone.gds", "lone", LONE)
    with pytest.raises(IslandError, match=r"island at \(1, 0.75\) um: its n-tap reaches no label, "
                                          r"and a diode anode in it reaches no label"):
        add_junctions(LONE_NETLIST, gds)


def test_island_whose_tap_reaches_a_label_that_is_no_port(tmp_path):
    wired = LONE + [(66, 44, 300, 400, 470, 570), (67, 20, 300, 300, 470, 1200)]
    gds = write_gds(tmp_path / "lone.gds", "lone", wired, [(67, 5, "Z", 385, 800)])
    with pytest.raises(IslandError, match="reaches label Z, which is no port of .subckt lone"):
        add_junctions(LONE_NETLIST, gds)


def test_island_whose_anode_has_no_pd2nw_in_the_netlist(tmp_path):
    wired = LONE + [(66, 44, 1100, 600, 1270, 770), (67, 20, 1100, 400, 1270, 1000)]
    gds = write_gds(tmp_path / "lone.gds", "lone", wired, [(67, 5, "Y", 1185, 900)])
    with pytest.raises(IslandError, match="no sky130_fd_pr__diode_pd2nw_05v5 of the netlist has its anode on Y"):
        add_junctions(LONE_NETLIST, gds)


def test_island_placed_by_its_anode(tmp_path):
    wired = LONE + [(66, 44, 1100, 600, 1270, 770), (67, 20, 1100, 400, 1270, 1000)]
    gds = write_gds(tmp_path / "lone.gds", "lone", wired, [(67, 5, "A", 1185, 900)])
    text, count = add_junctions(LONE_NETLIST, gds)
    assert count == 1
    assert junction_cards(text) == [["Dnwell1", "VNB", "Y", JUNCTION, "area=3", "pj=7"]]


#------------------------------------------------------------------------------
# Netlist refusals
#------------------------------------------------------------------------------

def test_netlist_without_vnb(cell_gds, cell_netlist):
    text = cell_netlist.replace("VGND VNB VPWR", "VGND VPWR")
    with pytest.raises(IslandError, match=f".subckt {CELL} has no port VNB"):
        add_junctions(text, cell_gds)


def test_netlist_without_the_subckt(cell_gds, cell_netlist):
    text = cell_netlist.replace(f".subckt {CELL}", ".subckt other_cell")
    with pytest.raises(IslandError, match=f"netlist holds no .subckt {CELL}"):
        add_junctions(text, cell_gds)


def test_netlist_without_pd2nw(cell_gds, cell_netlist):
    text = "\n".join(line for line in cell_netlist.splitlines() if "diode_pd2nw" not in line)
    with pytest.raises(IslandError, match="holds no sky130_fd_pr__diode_pd2nw_05v5 instance"):
        add_junctions(text, cell_gds)


@pytest.mark.parametrize("old, new, message", [
    ("area=1.2 rs_int=0\nX2", "area={1.2 rs_int=0\nX2", "line 7: unbalanced brace or quote"),
    ("X4 Y dn sky130", "X4 Y sky130", "line 10: cannot read pd2nw instance 'X4 Y sky130_fd_pr__diode_pd2nw_05v5"),
    (f".subckt {CELL}", f"+ .subckt {CELL}", "line 5: continuation '\\+' with no card before it"),
])
def test_garbled_netlist_line(cell_gds, cell_netlist, old, new, message):
    assert old in cell_netlist
    with pytest.raises(IslandError, match=message):
        add_junctions(cell_netlist.replace(old, new), cell_gds)


def test_unknown_process():
    with pytest.raises(IslandError, match="no corner file .*/corners/xx/nonfet.spice"):
        junction_model("xx")


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def test_command_writes_the_copy(tmp_path, cell_gds, cell_netlist, capsys):
    source, target = tmp_path / "in.spice", tmp_path / "out" / "in.spice"
    source.write_text(cell_netlist)
    assert main([str(source), str(cell_gds), str(target)]) == 0
    assert target.read_text() == add_junctions(cell_netlist, cell_gds)[0]
    assert "2 island junction(s)" in capsys.readouterr().out


def test_command_fails_and_writes_nothing(tmp_path, cell_netlist, capsys):
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(cell_netlist)
    assert main([str(source), str(tmp_path / "absent.gds"), str(target)]) == 1
    assert "no such GDS file" in capsys.readouterr().err
    assert not target.exists()
