`timescale 1ns/1ps

// Oscillator cycle counter in the cnt_ck domain, cleared by cnt_clr.
module pll_ctrl_count #(
  parameter int WIDTH = 10
) (
  input  logic             cnt_ck,
  input  logic             cnt_clr,
  output logic [WIDTH-1:0] value
);

  // cnt_ck stops while the gate is low, so the clear must be asynchronous
  always_ff @(posedge cnt_ck or posedge cnt_clr)
    if (cnt_clr)
      value <= '0;
    else
      value <= value + 1'b1;

endmodule
