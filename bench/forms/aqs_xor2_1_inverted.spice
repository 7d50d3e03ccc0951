*------------------------------------------------------------------------------
* aqs_xor2_1_inverted.spice  XOR2 as NAND2, OAI21 and an inverter, for the study
*------------------------------------------------------------------------------

* X = !Y with Y = !((A + B) !(A B)). Sizes are the sweep's starting point. The pull-down
* of stage 2 is written as A then N in parallel with B then N, which the
* generator lays as two series branches.
.subckt aqs_xor2_1 A B ACLKN ACLKP VGND VNB VPB VPWR X

* stage 1: N = !(A B)
XP1A X1  A ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.65  l=0.15 m=1
XP1B X1  B ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.65  l=0.15 m=1
XD11 N   N X1    VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=2
XD21 N   N DN1   VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=3
XN1A Y1  A ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XN1B DN1 B Y1    VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1

* stage 2: Y = !((A + B) N)
XP2A X2  A ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.65  l=0.15 m=1
XP2B DP2 B X2    VPB sky130_fd_pr__pfet_01v8_hvt w=0.65  l=0.15 m=1
XP2N DP2 N ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.65  l=0.15 m=1
XD12 Y   Y DP2   VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=2
XD22 Y   Y DN2   VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=4
XN2A Y2  A ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XN2N DN2 N Y2    VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XN2B Y3  B ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XN2M DN2 N Y3    VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1

* stage 3: X = !Y
XP3  DP3 Y ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XD13 X   X DP3   VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=3
XD23 X   X DN3   VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=4
XN3  DN3 Y ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.35 m=1

* compensation
XCPN VGND ACLKP VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=1.0  m=1
XCPP VPWR ACLKP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.93 l=1.44 m=1
XCNN VGND ACLKN VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=1.44 m=1
XCNP VPWR ACLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.93 l=1.44 m=1
.ends
