// ==========================================================================
// limiter.sv  comparator squaring the master, fixed delay
// ==========================================================================
`timescale 1ns/1ps

module limiter (
  input  logic wave,
  input  real  amplitude,
  output logic fb
);
  import model_params::*;

  // The comparator's hysteresis is about 12 mV at tt: a master swinging
  // less than half of it leaves the output where it was.
  localparam real least_swing = 6e-3;

  initial fb = 1'b0;

  always @(wave)
    if (amplitude >= least_swing)
      fb <= #(limiter_delay * 1e9) wave;

endmodule
