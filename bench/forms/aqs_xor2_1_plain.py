#------------------------------------------------------------------------------
# aqs_xor2_1_plain.py      XOR2 as input inverters and one stage
#------------------------------------------------------------------------------

import stage

INVERTER = {tag: stage.Stage(pull_up=[[f"XPI{tag}"]], pull_down=[[f"XNI{tag}"]], d1=f"XD1{tag}", d2=f"XD2{tag}")
            for tag in "ABCD"}

COMPLEX = {tag: stage.Stage(pull_up=[[f"XP{tag}A", f"XP{tag}B"], [f"XP{tag}C", f"XP{tag}D"]],
                           pull_down=[[f"XN{tag}A", f"XN{tag}B"], [f"XN{tag}C", f"XN{tag}D"]],
                           d1=f"XD1{tag}", d2=f"XD2{tag}")
           for tag in "34"}

CELL = stage.Cell(
    name="aqs_xor2_1",
    stages=[INVERTER["A"], INVERTER["B"], COMPLEX["3"]],
    capacitors={"ACLKP": ("XCPN", "XCPP"), "ACLKN": ("XCNN", "XCNP")},
)

if __name__ == "__main__":
    stage.main(CELL)
