//------------------------------------------------------------------------------
// aqs_slice.v          Parity and compare slice of the AqsCMOS library cells
//------------------------------------------------------------------------------

// The slice of architecture section 5, placed and routed by block/flow.tcl.
// Every library cell of signoff/aqs.toml is used at least once
// (block/uses.py checks it before the flow starts). Block inputs enter
// through kit buffers, and every output leaves through a
// sky130_fd_sc_hd__inv_1 that restores the full swing.
//
// Supplies are not ports of this netlist: the flow connects VPWR and VPB to
// VPWR, VGND and VNB to VGND, and ACLKP and ACLKN to their own block pins.
//
// Parts of the slice, each joined as its cells are built:
//   inverters at each drive   aqs_inv_1: a chain of eight and a fan-out of four
//   parity tree               8-bit parity of aqs_xor3_1, aqs_xnor3_1, aqs_xor2_1;
//                             so far its first level, aqs_xor2_1 and aqs_xnor2_1
//   compare                   4-bit equality of aqs_eq2_1, one aqs_gt1_1 bit

module aqs_slice (a, b, p, y_chain, y_fan, y_par);
  input        a;
  input        b;
  input  [3:0] p;
  output       y_chain;
  output [3:0] y_fan;
  output [1:0] y_par;

  wire a_in, b_in;
  wire [3:0] p_in;
  wire [8:1] chain;
  wire fan_root;
  wire [3:0] fan;
  wire [1:0] par;

  // inputs through kit buffers
  sky130_fd_sc_hd__buf_1 in_a (.A(a), .X(a_in));
  sky130_fd_sc_hd__buf_1 in_b (.A(b), .X(b_in));
  sky130_fd_sc_hd__buf_1 in_p_0 (.A(p[0]), .X(p_in[0]));
  sky130_fd_sc_hd__buf_1 in_p_1 (.A(p[1]), .X(p_in[1]));
  sky130_fd_sc_hd__buf_1 in_p_2 (.A(p[2]), .X(p_in[2]));
  sky130_fd_sc_hd__buf_1 in_p_3 (.A(p[3]), .X(p_in[3]));

  // inverters: a chain of eight aqs_inv_1
  aqs_inv_1 chain_0 (.A(a_in), .Y(chain[1]));
  aqs_inv_1 chain_1 (.A(chain[1]), .Y(chain[2]));
  aqs_inv_1 chain_2 (.A(chain[2]), .Y(chain[3]));
  aqs_inv_1 chain_3 (.A(chain[3]), .Y(chain[4]));
  aqs_inv_1 chain_4 (.A(chain[4]), .Y(chain[5]));
  aqs_inv_1 chain_5 (.A(chain[5]), .Y(chain[6]));
  aqs_inv_1 chain_6 (.A(chain[6]), .Y(chain[7]));
  aqs_inv_1 chain_7 (.A(chain[7]), .Y(chain[8]));

  // inverters: one aqs_inv_1 driving four
  aqs_inv_1 fan_root_0 (.A(b_in), .Y(fan_root));
  aqs_inv_1 fan_0 (.A(fan_root), .Y(fan[0]));
  aqs_inv_1 fan_1 (.A(fan_root), .Y(fan[1]));
  aqs_inv_1 fan_2 (.A(fan_root), .Y(fan[2]));
  aqs_inv_1 fan_3 (.A(fan_root), .Y(fan[3]));

  // parity tree, first level: p[0] ^ p[1] and !(p[2] ^ p[3])
  aqs_xor2_1 par_01 (.A(p_in[0]), .B(p_in[1]), .X(par[0]));
  aqs_xnor2_1 par_23 (.A(p_in[2]), .B(p_in[3]), .Y(par[1]));

  // restorers before the outputs
  sky130_fd_sc_hd__inv_1 restore_chain (.A(chain[8]), .Y(y_chain));
  sky130_fd_sc_hd__inv_1 restore_fan_0 (.A(fan[0]), .Y(y_fan[0]));
  sky130_fd_sc_hd__inv_1 restore_fan_1 (.A(fan[1]), .Y(y_fan[1]));
  sky130_fd_sc_hd__inv_1 restore_fan_2 (.A(fan[2]), .Y(y_fan[2]));
  sky130_fd_sc_hd__inv_1 restore_fan_3 (.A(fan[3]), .Y(y_fan[3]));
  sky130_fd_sc_hd__inv_1 restore_par_0 (.A(par[0]), .Y(y_par[0]));
  sky130_fd_sc_hd__inv_1 restore_par_1 (.A(par[1]), .Y(y_par[1]));
endmodule
