// ==========================================================================
// selftest_tb.sv  self-test counter around the real-number model
// ==========================================================================
`timescale 1ns/1ps

module selftest_tb;
  import model_params::*;

  // ------------------------------------------------------------------------
  // Settings
  // ------------------------------------------------------------------------
  localparam real model_step   = 20.0;     // ns, locks as at 10 ns in half the time
  localparam real ref_cycle    = 500.0;    // ns
  localparam real scan_cycle   = 100.0;    // ns, 10 MHz
  localparam int  freeze       = 4;        // reference cycles of scan_en low before the capture
  localparam int  short_window = 16;
  localparam int  long_window  = 1024;
  localparam int  lock_run     = 4;
  localparam real lock_hold    = 30.0e3;   // ns, the lock rule's hold
  localparam real read_period  = 10.0e3;   // ns, reads while the loop acquires
  localparam real settle       = 100.0e3;  // ns, reads of the acquisition end here

  // ------------------------------------------------------------------------
  // Model and counter
  // ------------------------------------------------------------------------
  logic rst_n    = 1'b1;
  logic scan_clk = 1'b0;
  logic scan_en  = 1'b1;
  logic scan_in  = 1'b0;
  wire  scan_out;
  wire  clk_ref, clk_vco;

  ometune #(.step(model_step)) u_model ();

  assign clk_ref = u_model.refb;
  assign clk_vco = u_model.fb;

  selftest u_dut (
    .clk_ref  (clk_ref),
    .clk_vco  (clk_vco),
    .rst_n    (rst_n),
    .scan_clk (scan_clk),
    .scan_en  (scan_en),
    .scan_in  (scan_in),
    .scan_out (scan_out)
  );

  // ------------------------------------------------------------------------
  // Results
  // ------------------------------------------------------------------------
  int failures   = 0;
  int reads      = 0;
  int mismatches = 0;
  string mismatch_text = "";

  task automatic verdict(input string name, input bit good, input string seen);
    if (!good) failures++;
    $display("%s %s: %s", good ? "PASS" : "FAIL", name, seen);
  endtask

  function automatic string word_text(input logic [13:0] word);
    return $sformatf("window %b flag %b count %0d", word[13], word[12], word[11:0]);
  endfunction

  function automatic logic [13:0] expected_word(input bit long, input bit flag, input int count);
    return {long, flag, 12'(count)};
  endfunction

  // ------------------------------------------------------------------------
  // Monitors
  // ------------------------------------------------------------------------
  // The counter's own registers, as the scan word should give them
  function automatic logic [13:0] counter_state();
    return {u_dut.long_window, u_dut.lock_flag & ~u_dut.ref_lost, u_dut.count_ref};
  endfunction

  real flag_rise  = -1.0;
  int  flag_rises = 0;

  always @(posedge u_dut.lock_flag) begin
    flag_rises++;
    if (flag_rise < 0.0) flag_rise = $realtime;
  end

  // Lock by the model's own rule: its watch's candidate, held for 30 us.
  // It is sampled just after each reference edge, once the watch has run.
  real lock_time = -1.0;

  always @(posedge u_model.refb) begin
    #0.001;
    if (u_model.candidate >= 0.0 && $realtime - u_model.candidate >= lock_hold)
      lock_time = u_model.candidate;
    else
      lock_time = -1.0;
  end

  // counts handed to the reference domain
  int counts_seen = 0, exact_seen = 0, lowest = 4095, highest = 0;

  always @(posedge clk_ref)
    if (u_dut.arrival && $realtime > 20.0e3) begin
      counts_seen++;
      if (u_dut.held_count == 12'(short_window)) exact_seen++;
      if (u_dut.held_count < lowest)  lowest  = u_dut.held_count;
      if (u_dut.held_count > highest) highest = u_dut.held_count;
    end

  // ------------------------------------------------------------------------
  // Tester
  // ------------------------------------------------------------------------
  // One read: scan_en low for the freeze, the capture edge, then 14 shifts.
  // The first bit shifted in is the window request that the next read's
  // capture loads.
  task automatic read_counter(input logic window_bit, output logic [13:0] word);
    logic [13:0] at_start, at_capture;

    at_start = counter_state();
    scan_en  = 1'b0;
    #(freeze * ref_cycle);
    at_capture = counter_state();

    // capture
    scan_clk = 1'b1;
    #(scan_cycle / 2.0) scan_clk = 1'b0;
    scan_en  = 1'b1;
    word[13] = scan_out;

    // shift
    for (int shift = 1; shift <= 14; shift++) begin
      scan_in = (shift == 1) ? window_bit : 1'b0;
      #(scan_cycle / 2.0) scan_clk = 1'b1;
      #(scan_cycle / 2.0) scan_clk = 1'b0;
      if (shift <= 13) word[13 - shift] = scan_out;
    end
    scan_in = 1'b0;

    // The counter may take a new count during the freeze, so the word
    // must equal its registers at the start or at the capture.
    reads++;
    if (word !== at_start && word !== at_capture) begin
      mismatches++;
      if (mismatch_text == "")
        mismatch_text = $sformatf("at %.1f us read %s, held %s", $realtime * 1e-3,
                                  word_text(word), word_text(at_capture));
    end
  endtask

  task automatic wait_until(input real time_ns);
    if (time_ns > $realtime) #(time_ns - $realtime);
  endtask

  task automatic reset_pulse();
    rst_n = 1'b1;
    #500.0 rst_n = 1'b0;
    #500.0 rst_n = 1'b1;
  endtask

  // Reads every 10 us to the end of the acquisition; the time of the
  // first read with the flag set, or -1.
  task automatic acquire(input real run_end, output real first_flag, output logic [13:0] word,
                         output int flags_read);
    real next;
    first_flag = -1.0;
    flags_read = 0;
    next = read_period;
    while (next < run_end) begin
      wait_until(next);
      read_counter(1'b0, word);
      if (word[12]) begin
        flags_read++;
        if (first_flag < 0.0) first_flag = $realtime;
      end
      next += read_period;
    end
  endtask

  task automatic scan_word_case();
    if (mismatches == 0)
      verdict("scan_word", reads > 0, $sformatf("%0d reads equal the counter's registers", reads));
    else
      verdict("scan_word", 1'b0, $sformatf("%0d of %0d reads differ, first %s", mismatches, reads,
                                           mismatch_text));
  endtask

  // ------------------------------------------------------------------------
  // Locked model: both windows, reset, window change, reads in a row,
  // master stopped
  // ------------------------------------------------------------------------
  task automatic locked_case();
    logic [13:0] word, expected;
    real first_flag, reset_time, change_time, stop_time, locked_at;
    int  flags_read;

    // flag after the model's lock
    acquire(settle, first_flag, word, flags_read);
    locked_at = lock_time;
    verdict("flag_after_lock",
            locked_at >= 0.0 && flag_rise > locked_at
            && flag_rise <= locked_at + (lock_run + 2) * short_window * ref_cycle,
            $sformatf("model lock %.2f us, flag set %.2f us, first read with the flag %.2f us",
                      locked_at * 1e-3, flag_rise * 1e-3, first_flag * 1e-3));

    expected = expected_word(1'b0, 1'b1, short_window);
    verdict("count_w16", word === expected, word_text(word));

    // reset with scan_clk stopped, first read six windows later
    reset_time = $realtime;
    reset_pulse();
    #((lock_run + 2) * short_window * ref_cycle);
    read_counter(1'b1, word);
    verdict("reset_read", word === expected,
            $sformatf("%s, %.1f us after the reset", word_text(word),
                      ($realtime - reset_time) * 1e-3));

    // The read above asked for the long window and this capture loads it.
    // The tester then waits a short window for the boundary and four long
    // windows.
    #read_period;
    read_counter(1'b1, word);
    change_time = $realtime;
    #((short_window + lock_run * long_window + short_window) * ref_cycle);
    read_counter(1'b1, word);
    expected = expected_word(1'b1, 1'b1, long_window);
    verdict("window_change", word[13] === 1'b1 && word[11:0] === 12'(long_window),
            $sformatf("%s, first read %.1f us after the change", word_text(word),
                      ($realtime - change_time) * 1e-3));
    verdict("count_w1024", word === expected, word_text(word));

    // a second read, a long window later
    #((long_window + short_window) * ref_cycle);
    read_counter(1'b1, word);
    verdict("two_reads", word === expected, $sformatf("second read %s", word_text(word)));

    // The master stops and its limiter holds clk_vco still.
    stop_time = $realtime;
    u_model.u_vco.halt = 1'b1;
    #((2 * long_window + short_window) * ref_cycle);
    read_counter(1'b1, word);
    expected = expected_word(1'b1, 1'b0, 0);
    verdict("master_stop", word === expected,
            $sformatf("%s, %.1f us after the master stopped", word_text(word),
                      ($realtime - stop_time) * 1e-3));
  endtask

  // ------------------------------------------------------------------------
  // Reference stopped at the model's gap
  // ------------------------------------------------------------------------
  task automatic reference_stop_case();
    logic [13:0] word, locked_word;
    real first_flag, stop_time;
    int  flags_read;

    stop_time = ref_gap_start * 1e9;
    acquire(stop_time, first_flag, locked_word, flags_read);
    wait_until(stop_time + 3 * short_window * ref_cycle);
    read_counter(1'b0, word);
    verdict("reference_stop", locked_word[12] === 1'b1 && word[12] === 1'b0,
            $sformatf("before %s, %.1f us after the stop %s", word_text(locked_word),
                      ($realtime - stop_time) * 1e-3, word_text(word)));
  endtask

  // ------------------------------------------------------------------------
  // Master running free, its pump off and its control at the preset
  // ------------------------------------------------------------------------
  // A master 1/25 us below the reference slips one cycle every 25 us
  // against it, and one 5 % above gains one every 10 us.
  task automatic free_case(input string name, input real run_end, input real offset);
    logic [13:0] word;
    real first_flag, measured, slip_period;
    int  flags_read;

    acquire(run_end, first_flag, word, flags_read);
    measured    = u_model.frequency / f_ref - 1.0;
    slip_period = 1.0 / (f_ref * (measured > 0.0 ? measured : -measured));
    verdict(name, flag_rises == 0 && flags_read == 0 && exact_seen > 0
                  && (measured - offset) * (measured - offset) < 1e-4 * 1e-4,
            $sformatf("master %.4f MHz, a cycle every %.1f us, counts %0d to %0d, %0d of %0d windows exact, flag set %0d times, read %0d times",
                      u_model.frequency * 1e-6, slip_period * 1e6, lowest, highest, exact_seen,
                      counts_seen, flag_rises, flags_read));
  endtask

  // ------------------------------------------------------------------------
  // Run
  // ------------------------------------------------------------------------
  string scenario;
  real   run_end, offset;

  initial begin
    if (!$value$plusargs("scenario=%s", scenario))
      $fatal(1, "selftest_tb: no +scenario=NAME");
    if (!$value$plusargs("until_us=%f", run_end)) run_end = 400.0;
    if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
    run_end *= 1e3;

    reset_pulse();
    if      (scenario == "locked")         locked_case();
    else if (scenario == "reference_stop") reference_stop_case();
    else if (scenario == "slip")           free_case("slip", run_end, offset);
    else if (scenario == "offset")         free_case("offset", run_end, offset);
    else $fatal(1, "selftest_tb: unknown scenario '%s'", scenario);
    scan_word_case();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
