*------------------------------------------------------------------------------
* aqs_inv_1_hand.spice Fixed sizes for the hand-checked LEF of aqs_inv_1
*------------------------------------------------------------------------------

.subckt aqs_inv_1 A ACLKN ACLKP VGND VNB VPB VPWR Y
XMP  DP A  ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.8   l=0.15 m=2
XD1  Y  Y  DP    VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=3
XD2  Y  Y  DN    VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=4
XMN  DN A  ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.5   l=0.3  m=1
XCPN VGND ACLKP VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=1.0  m=1
XCPP VPWR ACLKP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.93 l=1.44 m=1
XCNN VGND ACLKN VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=1.2  m=1
XCNP VPWR ACLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.93 l=1.6  m=1
.ends
