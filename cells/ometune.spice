* ==========================================================================
* ometune.spice  tuned 2 MHz channel filter, top level
* ==========================================================================

.subckt ometune vdd vss ref inp inn outp outn vcm t0 t1 t2 t3
+              vddd rst_n scan_clk scan_en scan_in scan_out

* ---- bias and tuning
xbias      ibp ibn vcm vdd vss                           bias
xmirror    vctl vbp_vco vbp_flt vdd vss                  mirror

* ---- slave
xbpf       inp inn outp outn vbp_flt vcm t0 t1 t2 t3 vdd vss  bpf

* ---- master
xvco       vcop vcon vbp_vco vcm vdd vss                 vco
xloop      ref vcop vcon vctl ibp ibn clk_ref clk_vco vddd vdd vss  loop

* ---- self-test
xselftest  clk_ref clk_vco rst_n scan_clk scan_en scan_in scan_out vddd vss  selftest

.ends ometune
