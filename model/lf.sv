// ==========================================================================
// lf.sv  loop filter, R and C1 in series with C2 across
// ==========================================================================
`timescale 1ns/1ps

module lf (
  input  logic tick,
  input  logic preset,                   // C1 held at preset_v while high
  input  logic bias_up,
  input  real  i_pump,
  output real  vctl,
  output real  z
);
  import model_params::*;

  // The state is advanced exactly over each interval of constant pump
  // current, at every change of the current and at every tick, so pulses
  // of a few ns carry their whole charge whatever the step.
  real control, node_z, current, last_time;
  real elapsed, charge, difference, settled, tau, decay;

  initial begin
    control   = 0.0;
    node_z    = 0.0;
    current   = 0.0;
    last_time = 0.0;
    vctl      = 0.0;
    z         = 0.0;
  end

  always @(i_pump or posedge tick) begin
    elapsed = ($realtime - last_time) * 1e-9;
    if (elapsed > 0.0) begin
      if (!bias_up) begin
        // replica and pump not yet biased
        control = 0.0;
        node_z  = 0.0;
      end else if (preset) begin
        // z held: C2 charges through R towards it
        node_z  = preset_v;
        tau     = lf_r * lf_c2;
        settled = node_z + current * lf_r;
        control = settled + (control - settled) * $exp(-elapsed / tau);
      end else begin
        // charge conserved on C1 + C2, their difference relaxing through R
        tau        = lf_r * lf_c1 * lf_c2 / (lf_c1 + lf_c2);
        charge     = lf_c1 * node_z + lf_c2 * control + current * elapsed;
        difference = control - node_z;
        settled    = current * lf_r * lf_c1 / (lf_c1 + lf_c2);
        decay      = $exp(-elapsed / tau);
        difference = settled + (difference - settled) * decay;
        node_z     = (charge - lf_c2 * difference) / (lf_c1 + lf_c2);
        control    = node_z + difference;
      end

      // the pump's compliance
      if (control > vdd) control = vdd;
      if (control < 0.0) control = 0.0;
      last_time = $realtime;
    end
    current = i_pump;
    vctl <= control;
    z    <= node_z;
  end

endmodule
