#------------------------------------------------------------------------------
# aqs_xor2_1.py        Layout description of the XOR2: XNOR2 and an inverter
#------------------------------------------------------------------------------

import stage

# NAND2, OAI21 as in aqs_xnor2_1, then an inverter on its output
CELL = stage.Cell(
    name="aqs_xor2_1",
    stages=[stage.Stage(pull_up=[[("XP1A", "XP1B")]], pull_down=[["XN1A", "XN1B"]], d1="XD11", d2="XD21"),
            stage.Stage(pull_up=[["XP2A", "XP2B"], ["XP2N"]], pull_down=[["XN2A", "XN2N"], ["XN2B", "XN2M"]],
                        d1="XD12", d2="XD22"),
            stage.Stage(pull_up=[["XP3"]], pull_down=[["XN3"]], d1="XD13", d2="XD23")],
    capacitors={"ACLKP": ("XCPN", "XCPP"), "ACLKN": ("XCNN", "XCNP")},
)

if __name__ == "__main__":
    stage.main(CELL)
