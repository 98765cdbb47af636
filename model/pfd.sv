// ==========================================================================
// pfd.sv  tri-state phase-frequency detector with reset delay
// ==========================================================================
`timescale 1ns/1ps

module pfd (
  input  logic enable,
  input  logic refb,
  input  logic fb,
  output logic up,
  output logic dn
);
  import model_params::*;

  // Reset follows both flops high by pfd_reset and is released the same
  // delay after they clear; an edge that arrives while it is asserted
  // is lost, as in the flops.
  logic reset;
  wire  both = up & dn;

  initial begin
    up    = 1'b0;
    dn    = 1'b0;
    reset = 1'b0;
  end

  always @(both)
    reset <= #(pfd_reset * 1e9) both;

  always @(posedge refb or posedge reset)
    if (reset)       up <= 1'b0;
    else if (enable) up <= 1'b1;

  always @(posedge fb or posedge reset)
    if (reset)       dn <= 1'b0;
    else if (enable) dn <= 1'b1;

endmodule
