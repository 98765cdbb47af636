// ==========================================================================
// ometune.sv  tuning loop and slave from power-up, records and figures
// ==========================================================================
`timescale 1ns/1ps

module ometune;
  import model_params::*;

  // ------------------------------------------------------------------------
  // Settings
  // ------------------------------------------------------------------------
  parameter  real step        = 10.0;    // ns, analog state update
  localparam real sample      = 50.0;    // ns, record interval
  localparam real ref_period  = 500.0;   // ns
  localparam real ref_edge    = 2.5;     // ns, 5 ns edges to mid-swing
  localparam real lock_skew   = 10.0;    // ns
  localparam real lock_hold   = 51.0e3;  // ns, 30 us held, 20 us measured, 1 us margin
  localparam real ramp_design = 5.0e-6;  // s, the ramp bias_time was taken with

  string input_path, record_path, ref_path, fb_path;
  int    record_file, ref_file, fb_file;

  // ------------------------------------------------------------------------
  // Nets
  // ------------------------------------------------------------------------
  logic tick = 1'b0;
  logic bias_up = 1'b0;
  logic preset = 1'b1;
  logic ref_in = 1'b0;
  logic refb, fb, wave, up, dn;
  real  i_pump, vctl, z, i_vco, i_flt, amplitude, frequency;

  // slave
  logic evaluate = 1'b0;
  logic done;
  real  i_held, node_scale, fc, bw, att1m, peak, gain_low, gain_high;
  int   trim_code;

  // ------------------------------------------------------------------------
  // Blocks
  // ------------------------------------------------------------------------
  refbuf  u_refbuf  (.ref_in(ref_in), .refb(refb));
  limiter u_limiter (.wave(wave), .amplitude(amplitude), .fb(fb));
  pfd     u_pfd     (.enable(bias_up), .refb(refb), .fb(fb), .up(up), .dn(dn));
  cp      u_cp      (.enable(bias_up), .up(up), .dn(dn), .i_pump(i_pump));
  lf      u_lf      (.tick(tick), .preset(preset), .bias_up(bias_up), .i_pump(i_pump),
                     .vctl(vctl), .z(z));
  mirror  #(.step(step)) u_mirror (.tick(tick), .vctl(vctl), .i_vco(i_vco), .i_flt(i_flt));
  vco     #(.step(step)) u_vco    (.tick(tick), .bias_up(bias_up), .i_tail(i_vco),
                                   .amplitude(amplitude), .frequency(frequency), .wave(wave));
  bpf     u_bpf     (.evaluate(evaluate), .i_tail(i_held), .trim(trim_code), .scale(node_scale),
                     .fc(fc), .bw(bw), .att1m(att1m), .peak(peak),
                     .gain_low(gain_low), .gain_high(gain_high), .done(done));

  // ------------------------------------------------------------------------
  // Start
  // ------------------------------------------------------------------------
  real t_bias, t_preset, t_gap_end;

  initial begin
    if (!$value$plusargs("input=%s", input_path))
      $fatal(1, "ometune: no +input=FILE");
    load(input_path);
    trim_code  = code;
    node_scale = slave_scale;

    if (slave_only) begin
      i_held = interpolate(mirror_vctl, mirror_iflt, hold_vctl);
      #1 evaluate = 1'b1;
      wait (done);
      report_slave();
      $display("end_us = 0");
      $finish;
    end

    if (!$value$plusargs("record=%s", record_path)) record_path = "record.dat";
    if (!$value$plusargs("ref_edges=%s", ref_path)) ref_path = "ref_edges.dat";
    if (!$value$plusargs("fb_edges=%s", fb_path))   fb_path = "fb_edges.dat";
    record_file = $fopen(record_path, "w");
    ref_file    = $fopen(ref_path, "w");
    fb_file     = $fopen(fb_path, "w");
    if (record_file == 0 || ref_file == 0 || fb_file == 0)
      $fatal(1, "ometune: cannot write the records");
    $fdisplay(record_file, "time vctl z amplitude frequency");
    $fdisplay(ref_file, "time");
    $fdisplay(fb_file, "time");

    // The bias settles a fixed time after the supply passes 90 %, so a
    // slower ramp moves it, and the preset's timer with it, by 0.9 of the
    // extra ramp.
    t_bias    = bias_time + 0.9 * (ramp - ramp_design);
    if (t_bias < 0.0) t_bias = 0.0;
    t_preset  = preset_time + (t_bias - bias_time);
    t_gap_end = ref_gap_start + ref_gap_length;

    fork
      forever #(step / 2.0) tick = ~tick;
      #(t_bias * 1e9)   bias_up = 1'b1;
      #(t_preset * 1e9) preset = 1'b0;
      reference();
      if (ref_gap_length > 0.0) #(ref_gap_start * 1e9) ref_in = 1'b0;
      #(run_length * 1e9) finish_run();
    join
  end

  // ------------------------------------------------------------------------
  // Reference, 2 MHz square, held low through the gap
  // ------------------------------------------------------------------------
  function automatic bit in_gap(input real time_ns);
    return ref_gap_length > 0.0 && time_ns >= ref_gap_start * 1e9 && time_ns < t_gap_end * 1e9;
  endfunction

  task automatic reference();
    real next;
    next = ref_start * 1e9 + ref_edge;
    #(next) ;
    forever begin
      ref_in = !in_gap($realtime);
      #(ref_period / 2.0) ref_in = 1'b0;
      #(ref_period / 2.0) ;
    end
  endtask


  // ------------------------------------------------------------------------
  // Lock watch, for an early end only
  // ------------------------------------------------------------------------
  // The same rule as the Tcl side's lock time, so a run ends only where
  // that rule will find the lock held: every reference edge has a feedback
  // edge within 10 ns, vctl stays inside the window at every record
  // sample, and the gap is over.
  real last_ref = -1.0e12, last_fb = -1.0e12, last_outside = -1.0, candidate = -1.0;
  bit  matched = 1'b0;
  bit  early_end = 1'b1;

  // A testbench that needs the locked loop for longer runs the whole
  // length with +full_length.
  initial if ($test$plusargs("full_length")) early_end = 1'b0;

  always @(posedge refb) begin
    if (last_ref > 0.0) begin
      if (!matched) candidate = -1.0;
      else if (candidate < 0.0 && last_ref > last_outside) candidate = last_ref;
    end
    last_ref = $realtime;
    matched  = ($realtime - last_fb) < lock_skew;
    if (early_end && candidate >= 0.0 && $realtime - candidate >= lock_hold
        && (ref_gap_length <= 0.0 || candidate > t_gap_end * 1e9))
      #(ref_period / 2.0) finish_run();
  end

  always @(posedge fb) begin
    last_fb = $realtime;
    if ($realtime - last_ref < lock_skew) matched = 1'b1;
  end

  // ------------------------------------------------------------------------
  // Records
  // ------------------------------------------------------------------------
  always begin
    #(sample);
    $fdisplay(record_file, "%.9e %.9e %.9e %.9e %.9e",
              $realtime * 1e-9, vctl, z, amplitude, frequency);
    if (vctl < 0.8 || vctl > vdd - 0.8) begin
      last_outside = $realtime;
      candidate    = -1.0;
    end
  end

  always @(posedge refb) $fdisplay(ref_file, "%.12e", $realtime * 1e-9);
  always @(posedge fb)   $fdisplay(fb_file, "%.12e", $realtime * 1e-9);

  // ------------------------------------------------------------------------
  // End
  // ------------------------------------------------------------------------
  task automatic report_slave();
    $display("fc_mhz = %.6f", fc * 1e-6);
    $display("bw_mhz = %.6f", bw * 1e-6);
    $display("att1m_db = %.4f", att1m);
    $display("peak_db = %.4f", peak);
    $display("gain_low_db = %.4f", gain_low);
    $display("gain_high_db = %.4f", gain_high);
  endtask

  task automatic finish_run();
    $fclose(record_file);
    $fclose(ref_file);
    $fclose(fb_file);
    $display("end_us = %.4f", $realtime * 1e-3);
    $finish;
  endtask

endmodule
