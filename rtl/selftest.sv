// ==========================================================================
// selftest.sv  master frequency counter, lock flag and scan register
// ==========================================================================
`timescale 1ns/1ps

module selftest (
  input  logic clk_ref,
  input  logic clk_vco,
  input  logic rst_n,
  input  logic scan_clk,
  input  logic scan_en,
  input  logic scan_in,
  output logic scan_out
);
  localparam int COUNT_BITS = 12;
  localparam int SHORT      = 16;
  localparam int LONG       = 1024;
  localparam int LOCK_RUN   = 4;

  typedef logic [COUNT_BITS-1:0] count_t;

  function automatic count_t window_length(input logic long_window);
    return long_window ? count_t'(LONG) : count_t'(SHORT);
  endfunction

  // ========================================================================
  // Clocks and resets
  // ========================================================================
  // The counting domain runs on the falling edge of clk_vco, opposite the
  // edge that the loop locks to the reference, so a locked master samples
  // the window gate half a period away from its changes and counts exactly
  // W cycles.
  logic clk_count;
  logic ref_rst_n, count_rst_n;

  assign clk_count = ~clk_vco;

  reset_sync u_ref_reset   (.clk(clk_ref),   .rst_n(rst_n), .rst_sync_n(ref_rst_n));
  reset_sync u_count_reset (.clk(clk_count), .rst_n(rst_n), .rst_sync_n(count_rst_n));

  // cross-domain nets
  logic   gate_parity;          // clk_ref, toggles at each window boundary
  logic   long_window;          // clk_ref, window length in force
  logic   window_request;       // scan_clk, window bit from the chain
  logic   count_toggle;         // clk_count, toggles with each held count
  count_t held_count;           // clk_count, stable between toggles
  logic   ref_lost;             // clk_count, count passed W + 2
  logic   frozen_flag, frozen_long, frozen_lost;
  count_t frozen_count;

  // ========================================================================
  // Reference domain
  // ========================================================================
  logic       request_sync, toggle_sync, toggle_seen, capture_ref_n;
  logic [9:0] window_phase;
  logic       last_long;
  count_t     count_ref, since_count;
  logic [2:0] exact_run;
  logic       lock_flag;
  logic       boundary, arrival, starved;
  count_t     watchdog_limit;

  sync_bit                      u_request_sync (.clk(clk_ref), .rst_n(ref_rst_n), .d(window_request), .q(request_sync));
  sync_bit                      u_toggle_sync  (.clk(clk_ref), .rst_n(ref_rst_n), .d(count_toggle),   .q(toggle_sync));
  sync_bit #(.RESET_VALUE(1'b1)) u_capture_ref (.clk(clk_ref), .rst_n(ref_rst_n), .d(scan_en),        .q(capture_ref_n));

  assign boundary       = (window_phase == 10'(window_length(long_window) - 1));
  assign arrival        = toggle_sync ^ toggle_seen;
  assign watchdog_limit = count_t'(2 * window_length(long_window));
  assign starved        = (since_count >= watchdog_limit);

  // window gate
  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      window_phase <= '0;
      gate_parity  <= 1'b0;
      long_window  <= 1'b0;
      last_long    <= 1'b0;
    end else if (boundary) begin
      window_phase <= '0;
      gate_parity  <= ~gate_parity;
      long_window  <= request_sync;
      last_long    <= long_window;
    end else begin
      window_phase <= window_phase + 10'd1;
    end

  // count arrival and lock flag
  // A count from a window of the other length restarts the run of exact
  // windows, so a new window length needs four whole windows of its own.
  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      toggle_seen <= 1'b0;
      count_ref   <= '0;
      since_count <= '0;
      exact_run   <= '0;
      lock_flag   <= 1'b0;
    end else begin
      toggle_seen <= toggle_sync;

      if (arrival) begin
        count_ref   <= held_count;
        since_count <= '0;
      end else if (!starved) begin
        since_count <= since_count + 1'b1;
      end

      if (boundary && request_sync != long_window) begin
        exact_run <= '0;
        lock_flag <= 1'b0;
      end else if (starved) begin
        count_ref <= '0;
        exact_run <= '0;
        lock_flag <= 1'b0;
      end else if (arrival) begin
        if (last_long != long_window || held_count != window_length(long_window)) begin
          exact_run <= '0;
          lock_flag <= 1'b0;
        end else if (exact_run < 3'(LOCK_RUN)) begin
          exact_run <= exact_run + 3'd1;
          lock_flag <= (exact_run + 3'd1 == 3'(LOCK_RUN));
        end
      end
    end

  // copy for the scan capture, frozen while scan_en is low
  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      frozen_flag  <= 1'b0;
      frozen_long  <= 1'b0;
      frozen_count <= '0;
    end else if (capture_ref_n) begin
      frozen_flag  <= lock_flag;
      frozen_long  <= long_window;
      frozen_count <= count_ref;
    end

  // ========================================================================
  // Counting domain
  // ========================================================================
  logic   parity_sync, parity_seen, long_sync, capture_count_n;
  count_t running;
  logic   window_change;

  sync_bit                      u_parity_sync  (.clk(clk_count), .rst_n(count_rst_n), .d(gate_parity), .q(parity_sync));
  sync_bit                      u_long_sync    (.clk(clk_count), .rst_n(count_rst_n), .d(long_window), .q(long_sync));
  sync_bit #(.RESET_VALUE(1'b1)) u_capture_cnt (.clk(clk_count), .rst_n(count_rst_n), .d(scan_en),     .q(capture_count_n));

  assign window_change = parity_sync ^ parity_seen;

  // The count saturates, so a master far above the reference reads full scale.
  always_ff @(posedge clk_count or negedge count_rst_n)
    if (!count_rst_n) begin
      parity_seen  <= 1'b0;
      running      <= '0;
      held_count   <= '0;
      count_toggle <= 1'b0;
      ref_lost     <= 1'b0;
    end else begin
      parity_seen <= parity_sync;
      if (window_change) begin
        held_count   <= running;
        running      <= count_t'(1);
        count_toggle <= ~count_toggle;
        ref_lost     <= 1'b0;
      end else begin
        if (running != '1)
          running <= running + 1'b1;
        if (running > window_length(long_sync) + count_t'(2))
          ref_lost <= 1'b1;
      end
    end

  always_ff @(posedge clk_count or negedge count_rst_n)
    if (!count_rst_n)         frozen_lost <= 1'b0;
    else if (capture_count_n) frozen_lost <= ref_lost;

  // ========================================================================
  // Scan register
  // ========================================================================
  // Its reset is released at once, not through a synchroniser: scan_clk
  // runs only during a read, and a synchronised release would swallow the
  // first capture after reset.
  logic [13:0] scan_word;
  logic        shifted;

  always_ff @(posedge scan_clk or negedge rst_n)
    if (!rst_n) begin
      scan_word      <= '0;
      shifted        <= 1'b0;
      window_request <= 1'b0;
    end else if (!scan_en) begin
      if (shifted)
        window_request <= scan_word[13];
      shifted   <= 1'b0;
      scan_word <= {frozen_long, frozen_flag & ~frozen_lost, frozen_count};
    end else begin
      shifted   <= 1'b1;
      scan_word <= {scan_word[12:0], scan_in};
    end

  assign scan_out = scan_word[13];

endmodule
