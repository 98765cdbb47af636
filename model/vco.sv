// ==========================================================================
// vco.sv  master Gm-C oscillator, phase and envelope
// ==========================================================================
`timescale 1ns/1ps

module vco #(
  parameter real step = 10.0             // ns
) (
  input  logic tick,
  input  logic bias_up,
  input  real  i_tail,
  output real  amplitude,                // differential peak, V
  output real  frequency,                // Hz
  output logic wave                      // high while node b is positive
);
  import model_params::*;

  // Two unit integrators on nodes of c_master make the resonator, so it
  // runs at Gm/(2 pi C). Gm2 (a unit cell as a conductance) and negres sit
  // on node a, and the outputs of three cells load the two nodes. Averaged
  // over the two nodes the envelope grows at (gm_neg(A) - losses)/(2 C).
  real phase;                            // turns, 0 at node b's rising zero
  real envelope, rate, gm, losses, growth, to_crossing;
  int  half_turn;
  int  seed = 1;
  bit  running = 0;

  // A testbench stops the master by setting halt: the envelope is lost,
  // and the limiter's hysteresis then holds its output.
  bit  halt = 1'b0;

  // negres at this tail current: the cell runs near weak inversion, so its
  // conductance scales with its tail and its describing function keeps
  // its shape in amplitude
  function automatic real negres_conductance(input real swing, input real current);
    real g;
    g = interpolate(negres_amp, negres_gm, swing) * current / i_lock;
    return (g > 0.0) ? g : 0.0;
  endfunction

  initial begin
    amplitude = 0.0;
    frequency = 0.0;
    wave      = 1'b0;
    phase     = 0.0;
    envelope  = 0.0;
  end

  always @(posedge tick) begin
    if (bias_up) begin
      // start from device noise, a seeded amplitude and phase
      if (!running) begin
        running  = 1;
        envelope = 0.1e-3 * (1.0 + ($random(seed) & 32'hffff) / 65536.0);
        phase    = ($random(seed) & 32'hffff) / 65536.0;
      end

      // frequency and envelope over this step
      gm       = unit_gm(i_tail);
      rate     = gm / (2.0 * pi * c_master);
      losses   = gm + 3.0 * unit_gout(i_tail);
      growth   = (negres_conductance(envelope, i_tail) - losses) / (2.0 * c_master);
      envelope = halt ? 0.0 : envelope * $exp(growth * step * 1e-9);

      // zero crossings inside the step, placed to the picosecond
      if (rate > 0.0) begin
        half_turn   = $rtoi($floor(2.0 * phase)) + 1;
        to_crossing = (0.5 * half_turn - phase) / rate * 1e9;
        while (to_crossing < step) begin
          wave <= #(to_crossing) (half_turn % 2 == 0);
          half_turn++;
          to_crossing = (0.5 * half_turn - phase) / rate * 1e9;
        end
      end
      phase = phase + rate * step * 1e-9;
      phase = phase - $floor(phase);

      amplitude <= envelope;
      frequency <= rate;
    end
  end

endmodule
