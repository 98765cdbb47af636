* ==========================================================================
* pfdcp_match.sp  charge-pump up/dn current match over output voltage
* ==========================================================================

* ==========================================================================
* Supply and bias units
* ==========================================================================
Vdd    vdd   0     {vdd}
XMbn   ibn   ibn   0     0    sg13_hv_nmos w=5u  l=2u
Ibn    vdd   ibn   10u
XMbp   ibp   ibp   vdd   vdd  sg13_hv_pmos w=10u l=2u
Ibp    ibp   0     10u

* ==========================================================================
* Pump with up held on, pump with dn held on
* ==========================================================================
Vhi    hi    0     {vdd}
Xup    hi    0     0     hi    outu  ibp  ibn  vdd  0  cp
Xdn    0     hi    hi    0     outd  ibp  ibn  vdd  0  cp
Vout   vo    0     1.5
Vu     outu  vo    0
Vd     outd  vo    0

.control
op
let vtop = v(vdd) - 0.8
dc Vout 0.8 $&vtop 0.01
let iup = i(vu)
let idn = -i(vd)
let err = 200 * abs(iup - idn) / (iup + idn)
let iup_ua = 1e6 * iup[70]
let idn_ua = 1e6 * idn[70]
let match_max_pct = vecmax(err)
let iup_min_ua = 1e6 * vecmin(iup)
let idn_min_ua = 1e6 * vecmin(idn)
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "iup_min_ua = $&iup_min_ua"
echo "idn_min_ua = $&idn_min_ua"
echo "match_max_pct = $&match_max_pct"
wrdata match.txt iup idn err
.endc
.end
