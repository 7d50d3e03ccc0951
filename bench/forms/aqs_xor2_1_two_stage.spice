*------------------------------------------------------------------------------
* aqs_xor2_1_two_stage.spice  XOR2 as NOR2 then AOI21, for the form study
*------------------------------------------------------------------------------

* X = !(A B + !(A + B)). Sizes are the sweep's starting point. The pull-up of
* stage 2 is written as A then N in parallel with B then N, which the
* generator lays as two series branches.
.subckt aqs_xor2_1 A B ACLKN ACLKP VGND VNB VPB VPWR X

* stage 1: N = !(A + B)
XP1A X1  A ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XP1B DP1 B X1    VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XD11 N   N DP1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=2
XD21 N   N DN1   VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=3
XN1A DN1 A ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  m=1
XN1B DN1 B ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  m=1

* stage 2: X = !(A B + N)
XP2A X2  A ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XP2N DP2 N X2    VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XP2B X3  B ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XP2M DP2 N X3    VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XD12 X   X DP2   VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=2
XD22 X   X DN2   VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=3
XN2A Y2  A ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XN2B DN2 B Y2    VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XN2N DN2 N ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  m=1

* compensation
XCPN VGND ACLKP VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=1.0  m=1
XCPP VPWR ACLKP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.93 l=1.44 m=1
XCNN VGND ACLKN VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=1.44 m=1
XCNP VPWR ACLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.93 l=1.44 m=1
.ends
