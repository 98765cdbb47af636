// ==========================================================================
// bpf.sv  slave filter, small-signal response at a held bias
// ==========================================================================
`timescale 1ns/1ps

module bpf (
  input  logic evaluate,                 // rising edge starts a sweep
  input  real  i_tail,                   // tail of one unit cell, A
  input  int   trim,
  input  real  scale,                    // node capacitance multiplier
  output real  fc,                       // Hz
  output real  bw,                       // Hz
  output real  att1m,                    // dB
  output real  peak,                     // dB
  output real  gain_low,                 // dB at 1.488 MHz
  output real  gain_high,                // dB at 2.688 MHz
  output logic done
);
  import model_params::*;

  // Differential node equations of the leapfrog, x1 and x2 the first
  // resonator, x3 (the output) and x4 the second, cells of k x Gm and
  // k x gout, every node at C:
  //   jwC x1 = k_in Gm vin + Gm x2 - k_damp Gm x1 - k_couple Gm x3 - g1 x1
  //   jwC x2 = -Gm x1 - g2 x2
  //   jwC x3 = k_couple Gm x1 + Gm x4 - k_damp Gm x3 - g3 x3
  //   jwC x4 = -Gm x3 - g4 x4
  // Eliminating x2 and x4 with Y1 = jwC + k_damp Gm + g1 + Gm^2/(jwC + g2)
  // and Y3 likewise gives x3/vin = k_in k_couple Gm^2 / (Y1 Y3 + (k_couple Gm)^2).
  localparam real f_low_tone  = 1.488e6;
  localparam real f_high_tone = 2.688e6;
  localparam real f_start     = 0.5e6;
  localparam real f_stop      = 6.0e6;
  localparam int  points      = 216;     // 200 a decade

  real gm, cap, g1, g2, g3, g4;

  function automatic real gain_db(input real f);
    real w, m, y1_re, y1_im, y3_re, y3_im;
    real d_re, d_im, coupling;
    w = 2.0 * pi * f;

    // Gm^2 / (g + jwC)
    m     = y_magnitude(g2, w * cap);
    y1_re = slave_k_damp * gm + g1 + gm * gm * g2 / m;
    y1_im = w * cap - gm * gm * w * cap / m;
    m     = y_magnitude(g4, w * cap);
    y3_re = slave_k_damp * gm + g3 + gm * gm * g4 / m;
    y3_im = w * cap - gm * gm * w * cap / m;

    coupling = slave_k_couple * gm;
    d_re = y1_re * y3_re - y1_im * y3_im + coupling * coupling;
    d_im = y1_re * y3_im + y1_im * y3_re;
    return 20.0 * $log10(slave_k_in * slave_k_couple * gm * gm / $sqrt(d_re * d_re + d_im * d_im));
  endfunction

  function automatic real y_magnitude(input real re, input real im);
    return re * re + im * im;
  endfunction

  function automatic real grid(input int k);
    return f_start * $pow(f_stop / f_start, (1.0 * k) / (points - 1));
  endfunction

  // frequency between f_in (gain above level) and f_out (below) where the
  // gain crosses level
  function automatic real crossing(input real f_in, input real f_out, input real level);
    real middle;
    for (int k = 0; k < 50; k++) begin
      middle = $sqrt(f_in * f_out);
      if (gain_db(middle) >= level) f_in = middle;
      else f_out = middle;
    end
    return $sqrt(f_in * f_out);
  endfunction

  initial done = 1'b0;

  always @(posedge evaluate) begin
    real f_low, f_high, a, b, u, v, level, top, gain;
    int  best;

    // cells and nodes at this bias and code
    gm  = unit_gm(i_tail);
    g2  = unit_gout(i_tail);
    g4  = g2;
    g1  = (slave_k_in + 1.0 + slave_k_damp + slave_k_couple) * g2;
    g3  = (slave_k_couple + 1.0 + slave_k_damp) * g2;
    cap = scale * (c_slave - tables[c_trim][8] + tables[c_trim][trim]);

    // peak on the grid, then golden section between its neighbours
    best = 0;
    top  = gain_db(grid(0));
    for (int k = 1; k < points; k++) begin
      gain = gain_db(grid(k));
      if (gain > top) begin
        best = k;
        top  = gain;
      end
    end
    if (best == 0 || best == points - 1)
      $fatal(1, "bpf: no peak between %g and %g Hz", f_start, f_stop);
    a = grid(best - 1);
    b = grid(best + 1);
    for (int k = 0; k < 60; k++) begin
      u = b - 0.618033988749895 * (b - a);
      v = a + 0.618033988749895 * (b - a);
      if (gain_db(u) > gain_db(v)) b = v;
      else a = u;
    end
    peak  = gain_db(0.5 * (a + b));
    level = peak - 3.0;

    // -3 dB edges, the first and last crossings on the grid
    if (gain_db(f_start) >= level || gain_db(f_stop) >= level)
      $fatal(1, "bpf: the response does not fall 3 dB inside %g to %g Hz", f_start, f_stop);
    f_low = 0.0;
    for (int k = 1; k <= best && f_low == 0.0; k++)
      if (gain_db(grid(k)) >= level) f_low = crossing(grid(k), grid(k - 1), level);
    f_high = 0.0;
    for (int k = points - 2; k >= best && f_high == 0.0; k--)
      if (gain_db(grid(k)) >= level) f_high = crossing(grid(k), grid(k + 1), level);

    fc        = $sqrt(f_low * f_high);
    bw        = f_high - f_low;
    att1m     = peak - gain_db(1.0e6);
    gain_low  = gain_db(f_low_tone);
    gain_high = gain_db(f_high_tone);
    done      = 1'b1;
  end

endmodule
