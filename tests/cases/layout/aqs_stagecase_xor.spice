*------------------------------------------------------------------------------
* aqs_stagecase_xor.spice  One complex stage: two branches of two in series
*------------------------------------------------------------------------------

* Y = A ^ B from A, B and their complements, for the stage generator's tests;
* sized only to be drawn, not to work.
.subckt aqs_stagecase_xor A AN B BN ACLKN ACLKP VGND VNB VPB VPWR Y
XPA  X1 A  ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.65  l=0.15 m=1
XPBN DP BN X1    VPB sky130_fd_pr__pfet_01v8_hvt w=0.65  l=0.15 m=1
XPAN X2 AN ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.65  l=0.15 m=1
XPB  DP B  X2    VPB sky130_fd_pr__pfet_01v8_hvt w=0.65  l=0.15 m=1
XD1  Y  Y  DP    VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=2
XD2  Y  Y  DN    VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=4
XNA  Y1 A  ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XNB  DN B  Y1    VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XNAN Y2 AN ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XNBN DN BN Y2    VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XCPN VGND ACLKP VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.6 m=1
XCPP VPWR ACLKP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.93 l=0.8 m=1
XCNN VGND ACLKN VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.7 m=1
XCNP VPWR ACLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.93 l=0.9 m=1
.ends
