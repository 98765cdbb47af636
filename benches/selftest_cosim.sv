// ==========================================================================
// selftest_cosim.sv  the counter's pins as one vector each way
// ==========================================================================
`timescale 1ns/1ps

// ngspice's d_cosim hands its inputs over as one vector, the first node of
// the instance's list in the top bit, so the pins are gathered here in the
// order of the bridge instance in cells/selftest.spice.
module selftest_cosim (
  input  logic [5:0] pins,
  output logic [0:0] scan
);
  selftest u_selftest (
    .clk_ref  (pins[5]),
    .clk_vco  (pins[4]),
    .rst_n    (pins[3]),
    .scan_clk (pins[2]),
    .scan_en  (pins[1]),
    .scan_in  (pins[0]),
    .scan_out (scan[0])
  );
endmodule
