#------------------------------------------------------------------------------
# aqs_stagecase_xor2s.py  Description of a NOR2 and AOI21 pair, for the tests
#------------------------------------------------------------------------------

import stage

CELL = stage.Cell(
    name="aqs_stagecase_xor2s",
    stages=[stage.Stage(pull_up=[["XP1A", "XP1B"]], pull_down=[["XN1A"], ["XN1B"]], d1="XD11", d2="XD21"),
            stage.Stage(pull_up=[[("XP2A", "XP2B"), "XP2N"]], pull_down=[["XN2A", "XN2B"], ["XN2N"]],
                        d1="XD12", d2="XD22")],
    capacitors={"ACLKP": ("XCPN", "XCPP"), "ACLKN": ("XCNN", "XCNP")},
)
