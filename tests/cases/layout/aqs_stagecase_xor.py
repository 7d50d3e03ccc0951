#------------------------------------------------------------------------------
# aqs_stagecase_xor.py  Description of a complex XOR stage, for the tests
#------------------------------------------------------------------------------

import stage

CELL = stage.Cell(
    name="aqs_stagecase_xor",
    stages=[stage.Stage(pull_up=[["XPA", "XPBN"], ["XPAN", "XPB"]], pull_down=[["XNA", "XNB"], ["XNAN", "XNBN"]],
                        d1="XD1", d2="XD2")],
    capacitors={"ACLKP": ("XCPN", "XCPP"), "ACLKN": ("XCNN", "XCNP")},
)
