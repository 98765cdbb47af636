// ==========================================================================
// reset_sync.sv  reset asserted at once, released on the clock
// ==========================================================================
`timescale 1ns/1ps

module reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);
  logic meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync_n, meta} <= 2'b00;
    else        {rst_sync_n, meta} <= {meta, 1'b1};

endmodule
