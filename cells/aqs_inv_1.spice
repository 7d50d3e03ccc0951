*------------------------------------------------------------------------------
* aqs_inv_1.spice      AqsCMOS inverter on diode-connected transistors
*------------------------------------------------------------------------------

* D1 and D2 are transistors with the gate on the output, so each conducts
* only from the clock side to the output or back (architecture 2.1).
.subckt aqs_inv_1 A ACLKN ACLKP VGND VNB VPB VPWR Y

* charging path
XMP  DP A  ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=3.5  l=0.15
XD1  Y  Y  DP    VPB sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15

* discharging path
XD2  Y  Y  DN    VNB sky130_fd_pr__nfet_01v8     w=7    l=0.15
XMN  DN A  ACLKN VNB sky130_fd_pr__nfet_01v8     w=1.15 l=0.3

* Compensation: each clock sees an nfet to VGND and a pfet to VPWR, which
* keep C_P / C_N within 0.733 to 1.00 in both input states.
XCPN VGND ACLKP VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=3
XCPP VPWR ACLKP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9  l=5
XCNN VGND ACLKN VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=4
XCNP VPWR ACLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9  l=6
.ends
