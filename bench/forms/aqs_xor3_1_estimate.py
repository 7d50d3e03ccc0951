#------------------------------------------------------------------------------
# aqs_xor3_1_estimate.py  XOR3 as two NOR2 and AOI21 pairs, for its width
#------------------------------------------------------------------------------

import stage

# each pair as the first two stages of aqs_xnor2_1
CELL = stage.Cell(
    name="aqs_xor3_1",
    stages=[stage.Stage(pull_up=[["XP1A", "XP1B"]], pull_down=[["XN1A"], ["XN1B"]], d1="XD11", d2="XD21"),
            stage.Stage(pull_up=[["XP2A", "XP2N"], ["XP2B", "XP2M"]], pull_down=[["XN2A", "XN2B"], ["XN2N"]],
                        d1="XD12", d2="XD22"),
            stage.Stage(pull_up=[["XP3A", "XP3B"]], pull_down=[["XN3A"], ["XN3B"]], d1="XD13", d2="XD23"),
            stage.Stage(pull_up=[["XP4A", "XP4N"], ["XP4B", "XP4M"]], pull_down=[["XN4A", "XN4B"], ["XN4N"]],
                        d1="XD14", d2="XD24")],
    capacitors={"ACLKP": ("XCPN", "XCPP"), "ACLKN": ("XCNN", "XCNP")},
)

if __name__ == "__main__":
    stage.main(CELL)
