//------------------------------------------------------------------------------
// aqs_xnor2_1.v        Functional model of aqs_xnor2_1 (Y = !(A ^ B))
//------------------------------------------------------------------------------

// Written by hand. The delays come with the cell's Liberty.

`timescale 1ns / 1ps

`celldefine
module aqs_xnor2_1 (Y, A, B, ACLKN, ACLKP, VGND, VNB, VPB, VPWR);
  output Y;
  input  A;
  input  B;
  inout  ACLKN;
  inout  ACLKP;
  inout  VGND;
  inout  VNB;
  inout  VPB;
  inout  VPWR;

  assign Y = ~(A ^ B);
endmodule
`endcelldefine
