#------------------------------------------------------------------------------
# aqs_xnor2_1_two_stage.py  XNOR2 as NAND2 then OAI21, for the form study
#------------------------------------------------------------------------------

import stage

CELL = stage.Cell(
    name="aqs_xnor2_1",
    stages=[stage.Stage(pull_up=[[("XP1A", "XP1B")]], pull_down=[["XN1A", "XN1B"]], d1="XD11", d2="XD21"),
            stage.Stage(pull_up=[["XP2A", "XP2B"], ["XP2N"]], pull_down=[["XN2A", "XN2N"], ["XN2B", "XN2M"]],
                        d1="XD12", d2="XD22")],
    capacitors={"ACLKP": ("XCPN", "XCPP"), "ACLKN": ("XCNN", "XCNP")},
)

if __name__ == "__main__":
    stage.main(CELL)
