*------------------------------------------------------------------------------
* aqs_inv_1_hand.spice Fixed sizes for the hand-checked LEF of aqs_inv_1
*------------------------------------------------------------------------------

.subckt aqs_inv_1 A ACLKN ACLKP VGND VNB VPB VPWR Y
XMP  DP A  ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=8    l=0.15
XD1  Y  Y  DP    VPB sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15
XD2  Y  Y  DN    VNB sky130_fd_pr__nfet_01v8     w=4    l=0.15
XMN  DN A  ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XCP  VGND ACLKP VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=4
XCN  VGND ACLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=4
.ends
