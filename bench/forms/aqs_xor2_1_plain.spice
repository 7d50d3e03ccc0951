*------------------------------------------------------------------------------
* aqs_xor2_1_plain.spice     XOR2 as input inverters and one stage
*------------------------------------------------------------------------------

* X = A !B + !A B. Sizes are the sweep's starting point.
* Each series branch is written from its clock, so that the two rows can
* share the order of their gates.
.subckt aqs_xor2_1 A B ACLKN ACLKP VGND VNB VPB VPWR X

* inverters: AN = !A, BN = !B
XPIA DPIA A ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XD1A AN AN DPIA VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=2
XD2A AN AN DNIA VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=3
XNIA DNIA A ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.35 m=1
XPIB DPIB B ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XD1B BN BN DPIB VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=2
XD2B BN BN DNIB VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=3
XNIB DNIB B ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.35 m=1

* X = !(A B + AN BN)
XP3A P31 A ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 m=1
XP3B DP3 BN P31 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 m=1
XP3C P32 AN ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 m=1
XP3D DP3 B P32 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 m=1
XD13 X X DP3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=2
XD23 X X DN3 VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=4
XN3A N31 A ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XN3B DN3 B N31 VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XN3C N32 AN ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XN3D DN3 BN N32 VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1

* compensation
XCPN VGND ACLKP VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=1.0  m=1
XCPP VPWR ACLKP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.93 l=1.44 m=1
XCNN VGND ACLKN VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=1.44 m=1
XCNP VPWR ACLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.93 l=1.44 m=1
.ends
