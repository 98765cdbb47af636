* ==========================================================================
* bias_op.sp  bias operating point: unit currents, vcm, supply
* ==========================================================================
Vdd   vd  0  {vdd}
XB    ibp ibn vcm vd 0 bias
* --------------------------------------------------------------------------
* Rated gate load, 12 NMOS and 8 PMOS units, drains at 1.2 V
* --------------------------------------------------------------------------
XNu   dn  ibn 0  0  sg13_hv_nmos w=5u  l=2u
Vn    dn  0  1.2
XPu   dp  ibp vd vd sg13_hv_pmos w=10u l=2u
Vp    dp  0  1.2
XNr   dn  ibn 0  0  sg13_hv_nmos w=55u l=2u  $ 11 units
XPr   dp  ibp vd vd sg13_hv_pmos w=70u l=2u  $ 7 units
.control
op
let ibn_ua      = -i(vn)*1e6/12
let ibp_ua      = i(vp)*1e6/8
let vcm_v       = v(vcm)
let vcm_err_pct = (v(vcm)/1.2-1)*100
let idd_ua      = -i(vdd)*1e6 - 8*ibp_ua
let st_v        = v(xb.st)
echo "ibn_ua = $&ibn_ua"
echo "ibp_ua = $&ibp_ua"
echo "vcm_v = $&vcm_v"
echo "vcm_err_pct = $&vcm_err_pct"
echo "idd_ua = $&idd_ua"
echo "st_v = $&st_v"
.endc
.end
