// ==========================================================================
// cp.sv  charge pump, up and down currents
// ==========================================================================
`timescale 1ns/1ps

module cp (
  input  logic enable,
  input  logic up,
  input  logic dn,
  output real  i_pump                    // into the loop filter, A
);
  import model_params::*;

  always @(enable or up or dn)
    i_pump = enable ? icp_up * up - icp_dn * dn : 0.0;

endmodule
