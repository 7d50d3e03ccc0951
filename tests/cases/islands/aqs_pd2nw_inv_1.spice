*------------------------------------------------------------------------------
* aqs_pd2nw_inv_1.spice  aqs_pd2nw_inv_1 by hand, in the rs_int=0 extract form
*------------------------------------------------------------------------------

.subckt aqs_pd2nw_inv_1 A ACLKN ACLKP VGND VNB VPWR Y
X0 dn A ACLKN VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.65
X1 dp Y sky130_fd_pr__diode_pd2nw_05v5 perim=5.2 area=1.2 rs_int=0
X2 dp A ACLKP VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=0.15
X3 ACLKP A dp VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=0.15
X4 Y dn sky130_fd_pr__diode_pd2nw_05v5 perim=5.2 area=1.2 rs_int=0
Cw0 A Y 0.65e-15
Cw1 VNB Y 0.46e-15
Cw2 VNB dn 0.47e-15
.ends aqs_pd2nw_inv_1
