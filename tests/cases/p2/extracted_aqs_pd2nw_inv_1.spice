*------------------------------------------------------------------------------
* extracted_aqs_pd2nw_inv_1.spice   aqs_pd2nw_inv_1 by hand, in signoff's extract form
*------------------------------------------------------------------------------

.subckt aqs_pd2nw_inv_1 A ACLKN ACLKP VGND VNB VPWR Y
XMP0 DP A ACLKP VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XMP1 DP A ACLKP VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XD1 DP Y sky130_fd_pr__diode_pd2nw_05v5 area=0.16 perim=1.6
XD2 Y DN sky130_fd_pr__diode_pd2nw_05v5 area=0.16 perim=1.6
XMN DN A ACLKN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.1092 pd=1.36 ps=1.36
Cw0 A VGND 0.412e-15
Cw1 ACLKN VGND 0.201e-15
Cw2 ACLKP VPWR 0.318e-15
Cw3 DP VGND 0.155e-15
Cw4 DN VGND 0.087e-15
Cw5 Y VGND 0.233e-15
Rtie0 VNB VGND 1m
.ends aqs_pd2nw_inv_1
