* ==========================================================================
* mirror_ripple.sp  2 MHz vctl ripple reaching vbp_flt and vbp_vco
* ==========================================================================
Vdd  vd  0  {vdd}
Vc   vc  0  dc 1.4 ac 1
XM   vc  vco flt vd 0 mirror
* --------------------------------------------------------------------------
* Tail-unit gate loads: 12 on the VCO line, 30 on the filter line
* --------------------------------------------------------------------------
XR1  r1  vco vd vd sg13_hv_pmos w=240u l=2u   $ 12 VCO units
Vr1  vd  r1  1.0
XR2  r2  flt vd vd sg13_hv_pmos w=600u l=2u   $ 30 filter units
Vr2  vd  r2  1.0
.control
ac dec 20 10k 10meg
* 10 mV peak-to-peak on vctl
let rf = 10m*mag(v(flt))
let rv = 10m*mag(v(vco))
meas ac rip_flt find rf at=2e6
meas ac rip_vco find rv at=2e6
meas ac f3db when rf=0.7071*10m*mag(v(vco))[0] fall=1
let ripple_flt_mv = rip_flt*1e3
let ripple_vco_mv = rip_vco*1e3
let filter_pole_khz = f3db*1e-3
echo "ripple_flt_mv = $&ripple_flt_mv"
echo "ripple_vco_mv = $&ripple_vco_mv"
echo "filter_pole_khz = $&filter_pole_khz"
.endc
.end
