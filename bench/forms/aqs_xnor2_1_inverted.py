#------------------------------------------------------------------------------
# aqs_xnor2_1_inverted.py  XNOR2 as NOR2, AOI21 and an inverter, for the study
#------------------------------------------------------------------------------

import stage

CELL = stage.Cell(
    name="aqs_xnor2_1",
    stages=[stage.Stage(pull_up=[["XP1A", "XP1B"]], pull_down=[["XN1A"], ["XN1B"]], d1="XD11", d2="XD21"),
            stage.Stage(pull_up=[["XP2A", "XP2N"], ["XP2B", "XP2M"]], pull_down=[["XN2A", "XN2B"], ["XN2N"]],
                        d1="XD12", d2="XD22"),
            stage.Stage(pull_up=[["XP3"]], pull_down=[["XN3"]], d1="XD13", d2="XD23")],
    capacitors={"ACLKP": ("XCPN", "XCPP"), "ACLKN": ("XCNN", "XCNP")},
)

if __name__ == "__main__":
    stage.main(CELL)
