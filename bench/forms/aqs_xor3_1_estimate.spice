*------------------------------------------------------------------------------
* aqs_xor3_1_estimate.spice  XOR3 as two NOR2 and AOI21 pairs, for its width
*------------------------------------------------------------------------------

* X = M ^ C with M = A ^ B, each XOR2 the NOR2 and AOI21 of aqs_xnor2_1 at its
* sizes, four stages without an inverter. The compensation is that of
* aqs_xnor2_1 with each length doubled, an estimate that no clock-load run
* has checked.
.subckt aqs_xor3_1 A B C ACLKN ACLKP VGND VNB VPB VPWR X

* stage 1: N = !(A + B)
XP1A X1   A ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XP1B DP1  B X1    VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XD11 N    N DP1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=2
XD21 N    N DN1   VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=3
XN1A DN1  A ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.35 m=1
XN1B DN1  B ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.35 m=1

* stage 2: M = !(A B + N)
XP2A X2   A ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XP2N DP2  N X2    VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XP2B X3   B ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XP2M DP2  N X3    VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XD12 M    M DP2   VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=2
XD22 M    M DN2   VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=3
XN2A Y2   A ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XN2B DN2  B Y2    VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XN2N DN2  N ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.35 m=1

* stage 3: K = !(M + C)
XP3A X4   M ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XP3B DP3  C X4    VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XD13 K    K DP3   VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=2
XD23 K    K DN3   VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=3
XN3A DN3  M ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.35 m=1
XN3B DN3  C ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.35 m=1

* stage 4: X = !(M C + K)
XP4A X5   M ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XP4N DP4  K X5    VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XP4B X6   C ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XP4M DP4  K X6    VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XD14 X    X DP4   VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=2
XD24 X    X DN4   VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=3
XN4A Y4   M ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XN4B DN4  C Y4    VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XN4N DN4  K ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.35 m=1

* compensation
XCPN VGND ACLKP VGND  VNB sky130_fd_pr__nfet_01v8     w=0.65  l=4.3  m=1
XCPP VPWR ACLKP VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.93  l=3.96 m=1
XCNN VGND ACLKN VGND  VNB sky130_fd_pr__nfet_01v8     w=0.65  l=5.7  m=1
XCNP VPWR ACLKN VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.93  l=5.1  m=1
.ends
