* ==========================================================================
* selftest.spice  self-test counter co-simulated from its RTL
* ==========================================================================
* The counter is rtl/selftest.sv, compiled by make into build/selftest.vvp
* and run by ngspice's d_cosim through Icarus. The deck supplies the model
* selftest_rtl, since only the deck knows the project's folder.

.subckt selftest clk_ref clk_vco rst_n scan_clk scan_en scan_in scan_out vddd vss

* ---- pin loads
xpin_rst   rst_n    vss cparasitic c=5f                    $ input pin and wire
xpin_sclk  scan_clk vss cparasitic c=5f
xpin_sen   scan_en  vss cparasitic c=5f
xpin_sin   scan_in  vss cparasitic c=5f

* ---- bridges and counter
* One threshold at mid-supply, so no input passes through an unknown
* level: a 0-x-1 clock edge would clock the RTL twice.
ain        [clk_ref clk_vco rst_n scan_clk scan_en scan_in]
+          [d_clk_ref d_clk_vco d_rst_n d_scan_clk d_scan_en d_scan_in]  selftest_in
acounter   [d_clk_ref d_clk_vco d_rst_n d_scan_clk d_scan_en d_scan_in] [d_scan_out]  selftest_rtl
aout       [d_scan_out] [scan_out]  selftest_out
.model selftest_in  adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model selftest_out dac_bridge(out_low=0 out_high={vddd} t_rise=10n t_fall=10n)

.ends selftest
