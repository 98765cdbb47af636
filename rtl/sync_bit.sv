// ==========================================================================
// sync_bit.sv  two-flop synchroniser for one level
// ==========================================================================
`timescale 1ns/1ps

module sync_bit #(
  parameter bit RESET_VALUE = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);
  logic meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {q, meta} <= {RESET_VALUE, RESET_VALUE};
    else        {q, meta} <= {meta, d};

endmodule
