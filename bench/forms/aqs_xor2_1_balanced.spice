*------------------------------------------------------------------------------
* aqs_xor2_1_balanced.spice  XOR2 as an XOR and XNOR pair
*------------------------------------------------------------------------------

* X = A ^ B, with XN = !(A ^ B) as its balanced partner. Sizes are the sweep's starting point.
* Each series branch is written from its clock, so that the two rows can
* share the order of their gates.
.subckt aqs_xor2_1 A B ACLKN ACLKP VGND VNB VPB VPWR X

* inverter pairs: AN = !A, AP = !AN, BN = !B, BP = !BN
XPIA DPIA A ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XD1A AN AN DPIA VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=2
XD2A AN AN DNIA VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=3
XNIA DNIA A ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.35 m=1
XPIC DPIC AN ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XD1C AP AP DPIC VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=2
XD2C AP AP DNIC VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=3
XNIC DNIC AN ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.35 m=1
XPIB DPIB B ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XD1B BN BN DPIB VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=2
XD2B BN BN DNIB VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=3
XNIB DNIB B ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.35 m=1
XPID DPID BN ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=1
XD1D BP BP DPID VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=2
XD2D BP BP DNID VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=3
XNID DNID BN ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.35 m=1

* X = !(AP BP + AN BN)
XP3A P31 AP ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 m=1
XP3B DP3 BN P31 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 m=1
XP3C P32 AN ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 m=1
XP3D DP3 BP P32 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 m=1
XD13 X X DP3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=2
XD23 X X DN3 VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=4
XN3A N31 AP ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XN3B DN3 BP N31 VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XN3C N32 AN ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XN3D DN3 BN N32 VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1

* XN = !(AP BN + AN BP)
XP4A P41 AP ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 m=1
XP4B DP4 BP P41 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 m=1
XP4C P42 AN ACLKP VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 m=1
XP4D DP4 BN P42 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 m=1
XD14 XN XN DP4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.935 l=0.15 m=2
XD24 XN XN DN4 VNB sky130_fd_pr__nfet_01v8     w=0.655 l=0.15 m=4
XN4A N41 AP ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XN4B DN4 BN N41 VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XN4C N42 AN ACLKN VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1
XN4D DN4 BP N42 VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m=1

* compensation
XCPN VGND ACLKP VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=1.0  m=1
XCPP VPWR ACLKP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.93 l=1.44 m=1
XCNN VGND ACLKN VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=1.44 m=1
XCNP VPWR ACLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.93 l=1.44 m=1
.ends
