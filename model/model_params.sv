// ==========================================================================
// model_params.sv  block figures and stimulus of the ometune model
// ==========================================================================
`timescale 1ns/1ps

package model_params;

  // ------------------------------------------------------------------------
  // Figures from the block benches
  // ------------------------------------------------------------------------
  real vdd;
  real bias_time;
  real mirror_tau_vco, mirror_tau_flt;
  real c_master, c_slave;
  real limiter_delay, refbuf_delay, pfd_reset;
  real icp_up, icp_dn;
  real lf_r, lf_c1, lf_c2;
  real preset_v, preset_time;
  real slave_k_in, slave_k_damp, slave_k_couple;

  // tables, one row each
  localparam int table_size     = 128;
  localparam int mirror_vctl    = 0;
  localparam int mirror_ivco    = 1;
  localparam int mirror_iflt    = 2;
  localparam int ota_itail      = 3;
  localparam int ota_gm         = 4;
  localparam int ota_gout       = 5;
  localparam int c_trim         = 6;
  localparam int negres_amp     = 7;
  localparam int negres_gm      = 8;
  localparam int table_count    = 9;
  real tables [0:table_count-1][0:table_size-1];
  int  entries [0:table_count-1];

  // ------------------------------------------------------------------------
  // Stimulus
  // ------------------------------------------------------------------------
  real ramp, ref_start, ref_gap_start, ref_gap_length, run_length;
  real slave_scale, hold_vctl;
  int  code, slave_only;

  // ------------------------------------------------------------------------
  // Derived figures
  // ------------------------------------------------------------------------
  localparam real pi        = 3.141592653589793;
  localparam real f_ref     = 2.0e6;
  real i_lock;                          // master's tail current at 2 MHz

  // ------------------------------------------------------------------------
  // Table look-up
  // ------------------------------------------------------------------------
  // Piecewise linear through the rows, continued along the end segments
  // outside them; the segment is found by bisection.
  function automatic real interpolate(input int x, input int y, input real value);
    int i, high, middle;
    i = 0;
    high = entries[x] - 1;
    while (high - i > 1) begin
      middle = (i + high) / 2;
      if (tables[x][middle] < value) i = middle;
      else high = middle;
    end
    return tables[y][i] + (tables[y][i + 1] - tables[y][i]) * (value - tables[x][i])
           / (tables[x][i + 1] - tables[x][i]);
  endfunction

  // unit cell at a tail current
  function automatic real unit_gm(input real i_tail);
    real g;
    g = interpolate(ota_itail, ota_gm, i_tail);
    return (g > 0.0) ? g : 0.0;
  endfunction

  function automatic real unit_gout(input real i_tail);
    real g;
    g = interpolate(ota_itail, ota_gout, i_tail);
    return (g > 0.0) ? g : 0.0;
  endfunction

  // ------------------------------------------------------------------------
  // Reading the input file
  // ------------------------------------------------------------------------
  // Every line is "name count values"; the runner writes them in this
  // order, so a name out of place is an error, never a default.
  int input_file;

  task automatic entry(input string expected, output int count);
    string name;
    if ($fscanf(input_file, "%s %d", name, count) != 2 || name != expected)
      $fatal(1, "model_params: expected '%s', read '%s'", expected, name);
    if (count < 1 || count > table_size)
      $fatal(1, "model_params: '%s' holds %0d values", expected, count);
  endtask

  task automatic read_scalar(input string expected, output real value);
    int count;
    entry(expected, count);
    if (count != 1 || $fscanf(input_file, "%g", value) != 1)
      $fatal(1, "model_params: '%s' is not one number", expected);
  endtask

  task automatic read_table(input string expected, input int row);
    int count;
    real value;
    entry(expected, count);
    for (int k = 0; k < count; k++) begin
      if ($fscanf(input_file, "%g", value) != 1)
        $fatal(1, "model_params: '%s' value %0d is not a number", expected, k);
      tables[row][k] = value;
    end
    entries[row] = count;
  endtask

  task automatic read_integer(input string expected, output int value);
    real number;
    read_scalar(expected, number);
    value = $rtoi(number);
  endtask

  task automatic load(input string path);
    input_file = $fopen(path, "r");
    if (input_file == 0)
      $fatal(1, "model_params: cannot open %s", path);

    // ---- block figures
    read_scalar("vdd",             vdd);
    read_scalar("bias_time",       bias_time);
    read_table ("mirror_vctl",     mirror_vctl);
    read_table ("mirror_ivco",     mirror_ivco);
    read_table ("mirror_iflt",     mirror_iflt);
    read_scalar("mirror_tau_vco",  mirror_tau_vco);
    read_scalar("mirror_tau_flt",  mirror_tau_flt);
    read_table ("ota_itail",       ota_itail);
    read_table ("ota_gm",          ota_gm);
    read_table ("ota_gout",        ota_gout);
    read_scalar("c_master",        c_master);
    read_scalar("c_slave",         c_slave);
    read_table ("c_trim",          c_trim);
    read_table ("negres_amp",      negres_amp);
    read_table ("negres_gm",       negres_gm);
    read_scalar("limiter_delay",   limiter_delay);
    read_scalar("refbuf_delay",    refbuf_delay);
    read_scalar("pfd_reset",       pfd_reset);
    read_scalar("icp_up",          icp_up);
    read_scalar("icp_dn",          icp_dn);
    read_scalar("lf_r",            lf_r);
    read_scalar("lf_c1",           lf_c1);
    read_scalar("lf_c2",           lf_c2);
    read_scalar("preset_v",        preset_v);
    read_scalar("preset_time",     preset_time);
    read_scalar("slave_k_in",      slave_k_in);
    read_scalar("slave_k_damp",    slave_k_damp);
    read_scalar("slave_k_couple",  slave_k_couple);

    // ---- stimulus
    read_scalar ("ramp",           ramp);
    read_scalar ("ref_start",      ref_start);
    read_scalar ("ref_gap_start",  ref_gap_start);
    read_scalar ("ref_gap_length", ref_gap_length);
    read_integer("code",           code);
    read_scalar ("length",         run_length);
    read_scalar ("slave_scale",    slave_scale);
    read_integer("slave_only",     slave_only);
    read_scalar ("hold_vctl",      hold_vctl);
    $fclose(input_file);

    // ---- checks the runner cannot make alone
    if (entries[mirror_ivco] != entries[mirror_vctl] || entries[mirror_iflt] != entries[mirror_vctl])
      $fatal(1, "model_params: mirror tables differ in length");
    if (entries[ota_gm] != entries[ota_itail] || entries[ota_gout] != entries[ota_itail])
      $fatal(1, "model_params: ota tables differ in length");
    if (entries[negres_gm] != entries[negres_amp])
      $fatal(1, "model_params: negres tables differ in length");
    if (entries[c_trim] != 16)
      $fatal(1, "model_params: c_trim holds %0d codes, not 16", entries[c_trim]);
    if (code < 0 || code > 15)
      $fatal(1, "model_params: trim code %0d is not 0 to 15", code);

    i_lock = lock_current();
  endtask

  // Tail current at which the master runs at 2 MHz: Gm = 2 pi f C, by
  // bisection over the ota table's range widened fourfold each way.
  function automatic real lock_current();
    real low, high, middle, target;
    target = 2.0 * pi * f_ref * c_master;
    low = tables[ota_itail][0] / 4.0;
    high = tables[ota_itail][entries[ota_itail] - 1] * 4.0;
    if (unit_gm(low) > target || unit_gm(high) < target)
      $fatal(1, "model_params: no tail current in the ota table gives 2 MHz");
    for (int k = 0; k < 60; k++) begin
      middle = 0.5 * (low + high);
      if (unit_gm(middle) < target) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

endpackage
