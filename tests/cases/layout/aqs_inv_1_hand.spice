*------------------------------------------------------------------------------
* aqs_inv_1_hand.spice Fixed sizes for the hand-checked LEF of aqs_inv_1
*------------------------------------------------------------------------------

.subckt aqs_inv_1 A ACLKN ACLKP VGND VNB VPB VPWR Y
XMP  DP A  ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=3.5  l=0.15
XD1  Y  Y  DP    VPB sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15
XD2  Y  Y  DN    VNB sky130_fd_pr__nfet_01v8     w=7    l=0.15
XMN  DN A  ACLKN VNB sky130_fd_pr__nfet_01v8     w=1.15 l=0.3
XCPN VGND ACLKP VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=3
XCPP VPWR ACLKP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9  l=5
XCNN VGND ACLKN VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=4
XCNP VPWR ACLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9  l=6
.ends
