// ==========================================================================
// mirror.sv  vctl to tail current, VCO and filter copies
// ==========================================================================
`timescale 1ns/1ps

module mirror #(
  parameter real step = 10.0             // ns
) (
  input  logic tick,
  input  real  vctl,
  output real  i_vco,                    // tail of one unit cell, A
  output real  i_flt
);
  import model_params::*;

  // each copy a first-order lag behind its DC table
  real follow_vco, follow_flt;

  function automatic real share(input real tau);
    return (tau > 0.0) ? 1.0 - $exp(-step * 1e-9 / tau) : 1.0;
  endfunction

  initial begin
    follow_vco = 0.0;
    follow_flt = 0.0;
    i_vco = 0.0;
    i_flt = 0.0;
  end

  always @(posedge tick) begin
    if (follow_vco == 0.0) begin
      follow_vco = share(mirror_tau_vco);
      follow_flt = share(mirror_tau_flt);
    end
    i_vco <= i_vco + (interpolate(mirror_vctl, mirror_ivco, vctl) - i_vco) * follow_vco;
    i_flt <= i_flt + (interpolate(mirror_vctl, mirror_iflt, vctl) - i_flt) * follow_flt;
  end

endmodule
