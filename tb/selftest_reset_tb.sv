// ==========================================================================
// selftest_reset_tb.sv  unknown outputs of the counter after reset
// ==========================================================================
`timescale 1ns/1ps

module selftest_reset_tb;

  localparam real ref_cycle  = 500.0;    // ns
  localparam real vco_lag    = 5.0;      // ns, master edge behind the reference
  localparam real scan_cycle = 100.0;    // ns
  localparam int  freeze     = 4;        // reference cycles of scan_en low before the capture
  localparam int  settle     = 96;       // reference cycles, six short windows

  logic clk_ref  = 1'b0;
  logic clk_vco  = 1'b0;
  logic rst_n    = 1'b1;
  logic scan_clk = 1'b0;
  logic scan_en  = 1'b1;
  logic scan_in  = 1'b0;
  wire  scan_out;

  selftest u_dut (
    .clk_ref  (clk_ref),
    .clk_vco  (clk_vco),
    .rst_n    (rst_n),
    .scan_clk (scan_clk),
    .scan_en  (scan_en),
    .scan_in  (scan_in),
    .scan_out (scan_out)
  );

  // clocks running from the start, as from a locked loop
  always #(ref_cycle / 2.0) clk_ref = ~clk_ref;

  initial begin
    #(ref_cycle / 2.0 + vco_lag);
    forever #(ref_cycle / 2.0) clk_vco = ~clk_vco;
  end

  // ------------------------------------------------------------------------
  // Checks
  // ------------------------------------------------------------------------
  int unknown = 0;

  function automatic bit known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  task automatic read_counter(input string name);
    logic [13:0] word;
    int missing;

    scan_en = 1'b0;
    #(freeze * ref_cycle);
    scan_clk = 1'b1;
    #(scan_cycle / 2.0) scan_clk = 1'b0;
    scan_en  = 1'b1;
    word[13] = scan_out;
    for (int shift = 1; shift <= 14; shift++) begin
      #(scan_cycle / 2.0) scan_clk = 1'b1;
      #(scan_cycle / 2.0) scan_clk = 1'b0;
      if (shift <= 13) word[13 - shift] = scan_out;
    end

    missing = 0;
    for (int bit_index = 0; bit_index < 14; bit_index++)
      if (!known(word[bit_index])) missing++;
    unknown += missing;
    $display("%s: word %b, %0d bits unknown", name, word, missing);
  endtask

  // ------------------------------------------------------------------------
  // Reset as a tester drives it, scan_clk stopped
  // ------------------------------------------------------------------------
  initial begin
    #(4 * ref_cycle) rst_n = 1'b0;
    #(2 * ref_cycle) rst_n = 1'b1;

    #(scan_cycle);
    if (!known(scan_out)) unknown++;
    $display("scan_out after reset: %b", scan_out);

    read_counter("first read after reset");
    #(settle * ref_cycle);
    read_counter("read six windows later");

    $display("x_outputs = %0d", unknown);
    $finish;
  end

endmodule
