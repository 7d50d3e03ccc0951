//------------------------------------------------------------------------------
// aqs_pd2nw_inv_1.v          Functional model of the AqsCMOS inverter
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module aqs_pd2nw_inv_1 (Y, A, ACLKN, ACLKP, VGND, VNB, VPWR);
  output Y;
  input  A;
  inout  ACLKN;
  inout  ACLKP;
  inout  VGND;
  inout  VNB;
  inout  VPWR;

  not (Y, A);
endmodule
`endcelldefine
