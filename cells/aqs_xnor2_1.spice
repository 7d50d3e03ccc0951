*------------------------------------------------------------------------------
* aqs_xnor2_1.spice    AqsCMOS XNOR2: NOR2, AOI21 and an inverter
*------------------------------------------------------------------------------

* Y = !X with X = !(A B + N) and N = !(A + B). Each stage is a CDC stage on
* ACLKP and ACLKN (architecture 2.1). The NAND2 and OAI21 pair alone missed
* the balance and the stage delay once extracted, so the output comes from an
* inverter stage (design review, X7). The AOI21 pull-up is written as A then
* N in parallel with B then N, as the layout draws it. Each device is written
* as the fingers that the layout draws (w per finger, m fingers).
.subckt aqs_xnor2_1 A B ACLKN ACLKP VGND VNB VPB VPWR Y

* stage 1: N = !(A + B)
XP1A X1   A ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XP1B DP1  B X1    VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XD11 N    N DP1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=2
XD21 N    N DN1   VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=3
XN1A DN1  A ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.35 m=1
XN1B DN1  B ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.35 m=1

* stage 2: X = !(A B + N)
XP2A X2   A ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XP2N DP2  N X2    VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XP2B X3   B ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XP2M DP2  N X3    VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XD12 X    X DP2   VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=2
XD22 X    X DN2   VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=3
XN2A Y2   A ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XN2B DN2  B Y2    VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XN2N DN2  N ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.35 m=1

* stage 3: Y = !X
XP3  DP3  X ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XD13 Y    Y DP3   VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=2
XD23 Y    Y DN3   VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=4
XN3  DN3  X ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1

* compensation
XCPN VGND ACLKP VGND  VNB sky130_fd_pr__nfet_01v8     w=0.65  l=2.15 m=1
XCPP VPWR ACLKP VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.93  l=1.98 m=1
XCNN VGND ACLKN VGND  VNB sky130_fd_pr__nfet_01v8     w=0.65  l=2.85 m=1
XCNP VPWR ACLKN VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.93  l=2.55 m=1
.ends
