*------------------------------------------------------------------------------
* aqs_stagecase_xor2s.spice  NOR2 then AOI21, inputs shared by both stages
*------------------------------------------------------------------------------

* X = A ^ B = !(A B + !(A + B)), for the stage generator's tests; sized only
* to be drawn, not to work.
.subckt aqs_stagecase_xor2s A B ACLKN ACLKP VGND VNB VPB VPWR X

* stage 1: N = !(A + B)
XP1A X1  A ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.65  l=0.15 m=1
XP1B DP1 B X1    VPB sky130_fd_pr__pfet_01v8_hvt w=0.65  l=0.15 m=1
XD11 N   N DP1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=2
XD21 N   N DN1   VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=3
XN1A DN1 A ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XN1B DN1 B ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1

* stage 2: X = !(A B + N)
XP2A X2  A ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.65  l=0.15 m=1
XP2B X2  B ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.65  l=0.15 m=1
XP2N DP2 N X2    VPB sky130_fd_pr__pfet_01v8_hvt w=0.65  l=0.15 m=1
XD12 X   X DP2   VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=2
XD22 X   X DN2   VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=4
XN2A Y2  A ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XN2B DN2 B Y2    VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XN2N DN2 N ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1

XCPN VGND ACLKP VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.6 m=1
XCPP VPWR ACLKP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.93 l=0.8 m=1
XCNN VGND ACLKN VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.7 m=1
XCNP VPWR ACLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.93 l=0.9 m=1
.ends
