#------------------------------------------------------------------------------
# test_gate.py         Logic functions and arcs from Verilog models
#------------------------------------------------------------------------------

import pytest

import gate

MODEL = """// model
module cell_x (X, A, B, VPWR);
  output X;
  input  A;
  input  B;
  inout  VPWR;
  assign X = {expression};
endmodule
"""


def model(tmp_path, expression, name="cell_x"):
    path = tmp_path / "cell_x.v"
    path.write_text(MODEL.format(expression=expression).replace("cell_x", name))
    return path


#------------------------------------------------------------------------------
# Expressions
#------------------------------------------------------------------------------

@pytest.mark.parametrize("expression, table", [
    ("A ^ B",        [0, 1, 1, 0]),
    ("~(A ^ B)",     [1, 0, 0, 1]),
    ("!A & B",       [0, 1, 0, 0]),
    ("A | B & ~A",   [0, 1, 1, 1]),
    ("(A | B) & ~A", [0, 1, 0, 0]),
    ("A ^ B | A & B", [0, 1, 1, 1]),
])
def test_truth_tables_by_hand(expression, table):
    tree = gate.parse(expression, ("A", "B"))
    assert [gate.evaluate(tree, {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == table


@pytest.mark.parametrize("expression, message", [
    ("",          "empty"),
    ("A ^",       "expected more"),
    ("A ^ C",     "'C' is not an input"),
    ("(A ^ B",    "expected \\)"),
    ("A B",       "'B' is left over"),
    ("A + B",     "cannot read"),
])
def test_garbled_expression_fails(expression, message):
    with pytest.raises(gate.GateError, match=message):
        gate.parse(expression, ("A", "B"))


#------------------------------------------------------------------------------
# Models
#------------------------------------------------------------------------------

def test_project_models():
    xor = gate.read_function("aqs_xor2_1")
    assert (xor.output, xor.inputs) == ("X", ("A", "B"))
    xnor = gate.read_function("aqs_xnor2_1")
    assert (xnor.output, xnor.inputs) == ("Y", ("A", "B"))
    assert gate.read_function("aqs_inv_1").inputs == ("A",)
    assert gate.read_function("aqs_pd2nw_inv_1").expression == "~A"


@pytest.mark.parametrize("kind, table", [("xor", [0, 1, 1, 0]), ("nand", [1, 1, 1, 0]), ("nor", [1, 0, 0, 0])])
def test_gate_primitive(tmp_path, kind, table):
    path = tmp_path / "cell_x.v"
    path.write_text(MODEL.replace("assign X = {expression};", f"{kind} g1 (X, A, B);"))
    function = gate.read_function("cell_x", path)
    assert [function.value({"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == table


def test_missing_model_fails(tmp_path):
    with pytest.raises(gate.GateError, match="cannot read the model"):
        gate.read_function("cell_x", tmp_path / "none.v")


def test_model_of_another_cell_fails(tmp_path):
    with pytest.raises(gate.GateError, match="holds no module cell_x"):
        gate.read_function("cell_x", model(tmp_path, "A ^ B", name="cell_y"))


def test_model_without_assign_fails(tmp_path):
    path = tmp_path / "cell_x.v"
    path.write_text(MODEL.replace("  assign X = {expression};\n", ""))
    with pytest.raises(gate.GateError, match="0 assign statements"):
        gate.read_function("cell_x", path)


def test_garbled_assign_fails(tmp_path):
    with pytest.raises(gate.GateError, match="is not an input"):
        gate.read_function("cell_x", model(tmp_path, "A ^ VPWR"))


#------------------------------------------------------------------------------
# States and arcs
#------------------------------------------------------------------------------

def test_xor_arcs_and_their_senses():
    function = gate.read_function("aqs_xor2_1")
    found = {arc.name: arc.positive for arc in gate.arcs(function)}
    assert found == {"a_b0": True, "a_b1": False, "b_a0": True, "b_a1": False}


def test_xnor_arcs_are_the_opposite_senses():
    function = gate.read_function("aqs_xnor2_1")
    found = {arc.name: arc.positive for arc in gate.arcs(function)}
    assert found == {"a_b0": False, "a_b1": True, "b_a0": False, "b_a1": True}


def test_and_has_an_arc_only_where_the_side_lets_it_through(tmp_path):
    function = gate.read_function("cell_x", model(tmp_path, "A & B"))
    assert [arc.name for arc in gate.arcs(function)] == ["a_b1", "b_a1"]


def test_constant_function_has_no_arc(tmp_path):
    with pytest.raises(gate.GateError, match="no input changes"):
        gate.arcs(gate.read_function("cell_x", model(tmp_path, "A | ~A")))


def test_states_in_order():
    function = gate.read_function("aqs_xor2_1")
    assert [gate.state_name(state) for state in gate.states(function)] == ["a0b0", "a0b1", "a1b0", "a1b1"]
