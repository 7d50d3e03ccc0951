//------------------------------------------------------------------------------
// aqs_xor2_1.v         Functional model of aqs_xor2_1 (X = A ^ B)
//------------------------------------------------------------------------------

// Written by hand. The delays come with the cell's Liberty.

`timescale 1ns / 1ps

`celldefine
module aqs_xor2_1 (X, A, B, ACLKN, ACLKP, VGND, VNB, VPB, VPWR);
  output X;
  input  A;
  input  B;
  inout  ACLKN;
  inout  ACLKP;
  inout  VGND;
  inout  VNB;
  inout  VPB;
  inout  VPWR;

  assign X = A ^ B;
endmodule
`endcelldefine
