*------------------------------------------------------------------------------
* aqs_inv_1.spice      AqsCMOS inverter on diode-connected transistors
*------------------------------------------------------------------------------

* D1 and D2 are transistors with the gate on the output, so each conducts
* only from the clock side to the output or back (architecture 2.1). The
* capacitors hold C_P / C_N within 0.733 to 1.00 in both input states.
.subckt aqs_inv_1 A ACLKN ACLKP VGND VNB VPB VPWR Y

* charging path
XMP  DP A  ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=8    l=0.15
XD1  Y  Y  DP    VPB sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15

* discharging path
XD2  Y  Y  DN    VNB sky130_fd_pr__nfet_01v8     w=4    l=0.15
XMN  DN A  ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* clock compensation
XCP  VGND ACLKP VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=4
XCN  VGND ACLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=4
.ends
