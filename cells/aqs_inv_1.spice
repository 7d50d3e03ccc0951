*------------------------------------------------------------------------------
* aqs_inv_1.spice      AqsCMOS inverter on diode-connected transistors
*------------------------------------------------------------------------------

* D1 and D2 are transistors with the gate on the output, so each conducts
* only from the clock side to the output or back (architecture 2.1). Each
* device is written as the fingers that the layout draws (w per finger, m
* fingers), because the kit's models of narrow fingers give less transfer
* margin than one wide device.
.subckt aqs_inv_1 A ACLKN ACLKP VGND VNB VPB VPWR Y

* charging path
XMP  DP A  ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XD1  Y  Y  DP    VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=3

* discharging path
XD2  Y  Y  DN    VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=4
XMN  DN A  ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.35 m=1

* Compensation: each clock sees an nfet to VGND and a pfet to VPWR, which
* keep C_P / C_N within 0.733 to 1.00 in both input states.
XCPN VGND ACLKP VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=1.0  m=1
XCPP VPWR ACLKP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.93 l=1.44 m=1
XCNN VGND ACLKN VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=1.44 m=1
XCNP VPWR ACLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.93 l=1.44 m=1
.ends
