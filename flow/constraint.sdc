# ==========================================================================
# constraint.sdc  clocks, port delays and derate of selftest
# ==========================================================================

current_design selftest

# --------------------------------------------------------------------------
# Clocks
# --------------------------------------------------------------------------
set ref_period   200.0
set vco_period   200.0
set scan_period  100.0
set port_share   0.2

create_clock -name clk_ref  -period $ref_period  [get_ports clk_ref]
create_clock -name clk_vco  -period $vco_period  [get_ports clk_vco]
create_clock -name scan_clk -period $scan_period [get_ports scan_clk]

# The counting domain is clocked by an inverter on clk_vco inside the block,
# so its registers capture on the falling edge of clk_vco.

# Every crossing passes a two-flop synchroniser or the toggle handshake. The
# frozen copies that the scan capture reads are held by the read protocol
# (scan_en low for at least 3 reference cycles before the capture edge), the
# multicycle path of the read, so the three clocks are asynchronous.
set_clock_groups -asynchronous \
    -group [get_clocks clk_ref] \
    -group [get_clocks clk_vco] \
    -group [get_clocks scan_clk]

# --------------------------------------------------------------------------
# Ports
# --------------------------------------------------------------------------
set_input_delay  [expr {$scan_period * $port_share}] -clock scan_clk [get_ports {scan_en scan_in}]
set_output_delay [expr {$scan_period * $port_share}] -clock scan_clk [get_ports scan_out]
set_load 0.01 [get_ports scan_out]

# rst_n keeps its recovery and removal checks in each domain, so it is
# constrained against every clock and never false-pathed.
set_input_delay [expr {$ref_period  * $port_share}] -clock clk_ref  [get_ports rst_n]
set_input_delay [expr {$vco_period  * $port_share}] -clock clk_vco  -add_delay [get_ports rst_n]
set_input_delay [expr {$scan_period * $port_share}] -clock scan_clk -add_delay [get_ports rst_n]

# --------------------------------------------------------------------------
# Derate
# --------------------------------------------------------------------------
set_timing_derate -late  1.05
set_timing_derate -early 0.95
