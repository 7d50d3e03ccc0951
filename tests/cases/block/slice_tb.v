//------------------------------------------------------------------------------
// slice_tb.v           Logic of the slice aqs_slice
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

module slice_tb;
  reg        a, b;
  reg  [3:0] p;
  wire       y_chain;
  wire [3:0] y_fan;
  wire [1:0] y_par;
  integer    vector, errors;

  aqs_slice dut (.a(a), .b(b), .p(p), .y_chain(y_chain), .y_fan(y_fan), .y_par(y_par));

  // one input pair per 100 ns logic step, outputs read at its end
  initial begin
    errors = 0;
    for (vector = 0; vector < 16; vector = vector + 1) begin
      {a, b} = vector[1:0] ^ vector[2:1];
      p = vector[3:0] ^ {vector[2:0], 1'b0};
      #100;
      if (y_chain !== ~a || y_fan !== {4{~b}} || y_par !== {p[2] ^ p[3], ~(p[0] ^ p[1])}) begin
        $display("FAIL a=%b b=%b p=%b y_chain=%b y_fan=%b y_par=%b", a, b, p, y_chain, y_fan, y_par);
        errors = errors + 1;
      end
    end
    if (errors == 0) $display("PASS 16 steps");
    $finish;
  end
endmodule
