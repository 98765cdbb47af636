// ==========================================================================
// refbuf.sv  Schmitt buffer for the reference, fixed delay
// ==========================================================================
`timescale 1ns/1ps

module refbuf (
  input  logic ref_in,
  output logic refb
);
  import model_params::*;

  initial refb = 1'b0;

  always @(ref_in)
    refb <= #(refbuf_delay * 1e9) ref_in;

endmodule
