#------------------------------------------------------------------------------
# test_uses.py         Library cells in the block netlist
#------------------------------------------------------------------------------

import pytest

import uses
from block_paths import CASES, ROOT

NETLIST = ROOT / "block" / "aqs_slice.v"
CONFIG  = ROOT / "signoff" / "aqs.toml"


def run(*args):
    return uses.main([str(arg) for arg in args])


# The block and its library

def test_block_uses_every_library_cell():
    assert run(CONFIG, NETLIST) == 0


def test_case_library_is_the_configured_one():
    assert uses.library_cells(CASES / "library.toml") == uses.library_cells(CONFIG)


def test_one_cell_more_in_the_library_fails(capsys):
    assert run(CASES / "extra_cell.toml", NETLIST) == 1
    assert "library cell aqs_inv_2 is not used" in capsys.readouterr().err


def test_reference_cell_in_the_block_fails(capsys):
    assert run(CASES / "library.toml", CASES / "reference.v") == 1
    assert "aqs_pd2nw_inv_1 is neither a library cell nor a kit cell" in capsys.readouterr().err


def test_counts_of_the_slice():
    used = uses.instances(NETLIST, "aqs_slice")
    masters = list(used.values())
    assert masters.count("aqs_inv_1") == 13
    assert masters.count("aqs_xor2_1") == 1 and masters.count("aqs_xnor2_1") == 1
    assert masters.count("sky130_fd_sc_hd__inv_1") == 7
    assert all(not master.startswith("aqs_pd2nw") for master in masters)


# Inputs that cannot be read

@pytest.mark.parametrize("config, netlist, says", [
    (CASES / "library.toml", CASES / "garbled.v", "not a cell instance"),
    (CASES / "library.toml", CASES / "absent.v", "no netlist"),
    (CASES / "absent.toml", NETLIST, "no configuration"),
    (CASES / "clock.def", NETLIST, "Expected '=' after a key"),
])
def test_unreadable_input_fails(capsys, config, netlist, says):
    assert run(config, netlist) == 1
    assert says in capsys.readouterr().err


def test_configuration_without_library_fails(tmp_path, capsys):
    config = tmp_path / "bare.toml"
    config.write_text('[spice]\noptions = "gmin=1e-17"\n')
    assert run(config, NETLIST) == 1
    assert "has no [library] cells" in capsys.readouterr().err


def test_missing_module_fails(capsys):
    assert run(CONFIG, NETLIST, "--module", "nomodule") == 1
    assert "has no module nomodule" in capsys.readouterr().err


def test_instance_named_twice_fails(tmp_path, capsys):
    netlist = tmp_path / "twice.v"
    netlist.write_text(NETLIST.read_text().replace("aqs_inv_1 chain_1 ", "aqs_inv_1 chain_0 "))
    assert run(CONFIG, netlist) == 1
    assert "instance chain_0 appears twice" in capsys.readouterr().err
