* ==========================================================================
* mirror_dc.sp  mirror transfer I(vctl), copy error, input current
* ==========================================================================
Vdd  vd  0  {vdd}
Vc   vc  0  1.5
XM   vc  vco flt vd 0 mirror
* --------------------------------------------------------------------------
* Tail-unit loads, drains 1 V below vdd as in a transconductor
* --------------------------------------------------------------------------
XT1  t1  vco vd vd sg13_hv_pmos w=20u  l=2u   $ measured VCO unit
Vt1  vd  t1  1.0
XT2  t2  flt vd vd sg13_hv_pmos w=20u  l=2u   $ measured filter unit
Vt2  vd  t2  1.0
XR1  r1  vco vd vd sg13_hv_pmos w=220u l=2u   $ 11 more VCO units
Vr1  vd  r1  1.0
XR2  r2  flt vd vd sg13_hv_pmos w=580u l=2u   $ 29 more filter units
Vr2  vd  r2  1.0
.dc Vc 0 {vdd} 0.1
.control
run
* current per output: 4 tail units
let i_out = -4*i(vt1)
let i_rel = i_out/55u
let cerr  = abs(i(vt1)/i(vt2)-1)*100
let i_in  = abs(i(vc))
meas dc i00 find i_out at=0.0
meas dc i08 find i_out at=0.8
meas dc i15 find i_out at=1.5
meas dc i22 find i_out at=2.2
meas dc cerr_max max cerr
meas dc iin_max  max i_in
meas dc v_lock   when i_out=55u
let i_out_00_ua   = i00*1e6
let i_out_08_ua   = i08*1e6
let i_out_15_ua   = i15*1e6
let i_out_22_ua   = i22*1e6
let i_rel_08      = i08/55u
let i_rel_22      = i22/55u
let copy_err_pct  = cerr_max
let ivctl_pa      = iin_max*1e12
let vctl_lock_v   = v_lock
echo "i_out_00_ua = $&i_out_00_ua"
echo "i_out_08_ua = $&i_out_08_ua"
echo "i_out_15_ua = $&i_out_15_ua"
echo "i_out_22_ua = $&i_out_22_ua"
echo "i_rel_08 = $&i_rel_08"
echo "i_rel_22 = $&i_rel_22"
echo "copy_err_pct = $&copy_err_pct"
echo "ivctl_pa = $&ivctl_pa"
echo "vctl_lock_v = $&vctl_lock_v"
* transfer table
let i_out_ua = i_out*1e6
print i_out_ua
.endc
.end
