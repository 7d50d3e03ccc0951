#------------------------------------------------------------------------------
# aqs_inv_1.py         Layout description of the transistor-diode inverter
#------------------------------------------------------------------------------

import stage

CELL = stage.Cell(
    name="aqs_inv_1",
    stages=[stage.Stage(pull_up=[["XMP"]], pull_down=[["XMN"]], d1="XD1", d2="XD2")],
    capacitors={"ACLKP": ("XCPN", "XCPP"), "ACLKN": ("XCNN", "XCNP")},
)

if __name__ == "__main__":
    stage.main(CELL)
