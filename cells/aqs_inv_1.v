//------------------------------------------------------------------------------
// aqs_inv_1.v          Functional model of the AqsCMOS inverter
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module aqs_inv_1 (Y, A, ACLKN, ACLKP, VGND, VNB, VPB, VPWR);
  output Y;
  input  A;
  inout  ACLKN;
  inout  ACLKP;
  inout  VGND;
  inout  VNB;
  inout  VPB;
  inout  VPWR;

  not (Y, A);
endmodule
`endcelldefine
