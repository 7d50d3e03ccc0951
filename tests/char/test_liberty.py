#------------------------------------------------------------------------------
# test_liberty.py      Liberty writer and the Verilog delays taken from it
#------------------------------------------------------------------------------

import json

import pytest

import liberty
import verilog

SLEWS = [0.1e-9, 0.2e-9, 0.4e-9]
LOADS = [10e-15, 20e-15, 40e-15, 80e-15]


def grid(base):
    """A table that grows with slew and load, in seconds or joules."""
    return [[base * (1 + row + column / 2) for column in range(len(LOADS))] for row in range(len(SLEWS))]


def result(corner="tt_025C_1v80", vdd=1.8, scale=1.0):
    energy = {pin: {"rise": grid(1e-15), "fall": grid(-1e-15)} for pin in liberty.ENERGY_PINS}
    return {"cell": "aqs_inv_1", "corner": corner, "process": corner[:2], "vdd": vdd, "temp": 25,
            "thresholds": {"input": 50.0, "output": 45.25, "slew_lower": 40.12, "slew_upper": 50.38},
            "index": {"slew": SLEWS, "load": LOADS},
            "tables": {"cell_rise": grid(scale * 1e-9), "cell_fall": grid(scale * 0.5e-9),
                       "rise_transition": grid(0.3e-9), "fall_transition": grid(0.2e-9)},
            "energy": energy,
            "capacitance": {"rise": 12e-15, "fall": 11e-15},
            "leakage": {"A": {"ACLKP": 3e-6, "VPWR": 1e-12}, "!A": {"ACLKP": 2e-6}}}


def written(*results):
    return liberty.library(list(results), {"aqs_inv_1": 56.304})


#------------------------------------------------------------------------------
# Liberty writer
#------------------------------------------------------------------------------

def test_library_reads_back():
    library = verilog.parse(written(result()))
    cell = library.one("cell", "aqs_inv_1")
    assert library.names == ["aqs_tt_025C_1v80"]
    assert library.attributes["nom_voltage"] == "1.8"
    assert float(cell.attributes["area"]) == pytest.approx(56.304)
    # mean of the two states' sums, in nW
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(2500, rel=1e-4)
    pin = cell.one("pin", "A")
    assert float(pin.attributes["rise_capacitance"]) == pytest.approx(0.012)
    assert float(pin.attributes["fall_capacitance"]) == pytest.approx(0.011)
    timing = cell.one("pin", "Y").one("timing")
    slews, loads, rows = verilog.lookup(library, timing.one("cell_rise"))
    assert slews == pytest.approx([0.1, 0.2, 0.4])
    assert loads == pytest.approx([0.01, 0.02, 0.04, 0.08])
    assert rows[2][3] == pytest.approx(4.5)
    energies = {group.attributes["related_pg_pin"] for group in cell.one("pin", "Y").all("internal_power")}
    assert energies == {"ACLKP", "ACLKN", "VPWR", "VPB"}
    maps = dict((name, float(value)) for name, value in library.complex["voltage_map"])
    assert maps == {"VPWR": 1.8, "VGND": 0, "VPB": 1.8, "VNB": 0, "ACLKP": 1.8, "ACLKN": 0}


def test_thirteen_points_fail():
    wide = result()
    wide["tables"]["cell_rise"] = [[1e-9] * 13]
    with pytest.raises(liberty.LibertyError, match="13 points, more than 12"):
        written(wide)


def test_ragged_table_fails():
    ragged = result()
    ragged["tables"]["cell_fall"] = [[1e-9, 2e-9], [1e-9]]
    with pytest.raises(liberty.LibertyError, match="unequal length"):
        written(ragged)


def test_corners_may_not_mix():
    with pytest.raises(liberty.LibertyError, match="not tt_025C_1v80"):
        written(result(), result("ss_025C_1v60", 1.6))


def test_missing_result_key_fails(tmp_path):
    broken = result()
    del broken["tables"]
    path = tmp_path / "aqs_inv_1.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(liberty.LibertyError, match="lacks tables"):
        liberty.read_result(path)
    path.write_text("{ garbled")
    with pytest.raises(liberty.LibertyError, match="aqs_inv_1.json"):
        liberty.read_result(path)


def test_lef_area(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO aqs_inv_1\n  SIZE 20.700 BY 2.720 ;\nEND aqs_inv_1\n")
    assert liberty.lef_area(path, "aqs_inv_1") == pytest.approx(56.304)
    path.write_text("MACRO aqs_inv_1\nEND aqs_inv_1\n")
    with pytest.raises(liberty.LibertyError, match="no SIZE"):
        liberty.lef_area(path, "aqs_inv_1")


#------------------------------------------------------------------------------
# Liberty reading
#------------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "library (x) { a : 1; ",
    "library (x) { a",
    "library (x) { a (1, 2",
    "library (x",
    "library (x) { a 1; }",
    "cell (x) { }",
    "library (x) { a : 1; } extra",
    'library (x) { "unclosed : 1; }',
])
def test_garbled_liberty_fails(text):
    with pytest.raises(verilog.LibertyError):
        verilog.parse(text)


def test_table_that_does_not_fit_its_index_fails():
    text = written(result()).replace('values ("1, 1.5, 2, 2.5"', 'values ("1, 1.5, 2"', 1)
    library = verilog.parse(text)
    timing = library.one("cell", "aqs_inv_1").one("pin", "Y").one("timing")
    with pytest.raises(verilog.LibertyError, match="does not fit"):
        verilog.lookup(library, timing.one("cell_rise"))


#------------------------------------------------------------------------------
# Verilog delays
#------------------------------------------------------------------------------

def test_reference_point_by_hand():
    library = verilog.parse(written(result()))
    delays = verilog.reference_delays(library, "aqs_inv_1", "Y", "A")
    # first slew, 4 x 12 fF = 48 fF: a fifth of the way from 40 fF (2.0) to 80 fF (2.5)
    assert delays["rise"] == pytest.approx(2.1)
    assert delays["fall"] == pytest.approx(1.05)


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_worst_corner_in_either_order(order):
    delays = {"tt": {"rise": 1.0, "fall": 3.0}, "ss": {"rise": 2.0, "fall": 0.5}}
    picked = verilog.worst({corner: delays[corner] for corner in order})
    assert picked == {"rise": 2.0, "fall": 3.0}


def test_no_corner_fails():
    with pytest.raises(verilog.LibertyError, match="no corner"):
        verilog.worst({})


def test_model_text():
    library = verilog.parse(written(result()))
    text = verilog.model(library, "aqs_inv_1", {"A": {"rise": 4.6371, "fall": 2.9}}, ["aqs_tt_025C_1v80.lib"])
    assert "module aqs_inv_1 (Y, A, ACLKN, ACLKP, VGND, VNB, VPB, VPWR);" in text
    assert "assign Y = ~A;" in text
    assert "(A => Y) = (4.637, 2.900);" in text


@pytest.mark.parametrize("function, expected", [("!A", "~A"), ("A & B", "A & B"), ("(A*B)+!C", "(A&B)|~C"),
                                                ("A B", "A & B"), ("A ^ B", "A ^ B")])
def test_function_translation(function, expected):
    assert verilog.expression(function) == expected


def test_untranslated_function_fails():
    with pytest.raises(verilog.LibertyError, match="not translated"):
        verilog.expression("A'")


def test_slower_corner_scales():
    slow = verilog.parse(liberty.library([result("ss_025C_1v60", 1.6, scale=3.0)], {"aqs_inv_1": 56.304}))
    fast = verilog.parse(written(result()))
    picked = verilog.worst({"ss": verilog.reference_delays(slow, "aqs_inv_1", "Y", "A"),
                            "tt": verilog.reference_delays(fast, "aqs_inv_1", "Y", "A")})
    assert picked["rise"] == pytest.approx(3.0 * 2.1)
