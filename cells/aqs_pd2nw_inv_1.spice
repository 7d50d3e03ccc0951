*------------------------------------------------------------------------------
* aqs_pd2nw_inv_1.spice      AqsCMOS inverter, one CDC stage
*------------------------------------------------------------------------------

* The pull-up is drawn as two fingers, one in the VPWR well segment at each
* cell end, and its body is VPWR because each segment is tied in the cell.
.subckt aqs_pd2nw_inv_1 A ACLKN ACLKP VGND VNB VPWR Y

* charging path
XMP0 DP A ACLKP VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP1 DP A ACLKP VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XD1  DP Y sky130_fd_pr__diode_pd2nw_05v5 area=1.2  perim=5.2

* discharging path; the long pull-down balances rise and fall at the
* reference point after extraction
XD2  Y DN sky130_fd_pr__diode_pd2nw_05v5 area=1.2  perim=5.2
XMN  DN A ACLKN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.65
.ends
