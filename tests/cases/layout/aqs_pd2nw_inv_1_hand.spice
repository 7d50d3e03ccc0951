*------------------------------------------------------------------------------
* aqs_pd2nw_inv_1_hand.spice  Fixed sizes for the hand-checked LEF of aqs_pd2nw_inv_1
*------------------------------------------------------------------------------

.subckt aqs_pd2nw_inv_1 A ACLKN ACLKP VGND VNB VPWR Y
XMP0 DP A ACLKP VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP1 DP A ACLKP VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XD1  DP Y sky130_fd_pr__diode_pd2nw_05v5 area=0.16 perim=1.6
XD2  Y DN sky130_fd_pr__diode_pd2nw_05v5 area=0.16 perim=1.6
XMN  DN A ACLKN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
