* ==========================================================================
* pfdcp_gain.sp  detector and pump charge near zero phase error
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
* ref, and fb at -2, -1, +1 and +2 ns from it
* ==========================================================================
Vref   ref   0     pulse(0 {vdd} 100n  2n 2n 248n 500n)
Vfa    fa    0     pulse(0 {vdd} 98n   2n 2n 248n 500n)
Vfb    fb    0     pulse(0 {vdd} 99n   2n 2n 248n 500n)
Vfc    fc    0     pulse(0 {vdd} 101n  2n 2n 248n 500n)
Vfd    fd    0     pulse(0 {vdd} 102n  2n 2n 248n 500n)

* ==========================================================================
* Detector and pump pairs, outputs held at 1.5 V
* ==========================================================================
Xpa    ref   fa    upa  upba  dna  dnba  vdd  0  pfd
Xca    upa   upba  dna  dnba  oa   ibp  ibn  vdd  0  cp
Voa    oa    0     1.5
Xpb    ref   fb    upb  upbb  dnb  dnbb  vdd  0  pfd
Xcb    upb   upbb  dnb  dnbb  ob   ibp  ibn  vdd  0  cp
Vob    ob    0     1.5
Xpc    ref   fc    upc  upbc  dnc  dnbc  vdd  0  pfd
Xcc    upc   upbc  dnc  dnbc  oc   ibp  ibn  vdd  0  cp
Voc    oc    0     1.5
Xpd    ref   fd    upd  upbd  dnd  dnbd  vdd  0  pfd
Xcd    upd   upbd  dnd  dnbd  od   ibp  ibn  vdd  0  cp
Vod    od    0     1.5

.option method=gear reltol=1e-4
.save i(voa) i(vob) i(voc) i(vod)
.tran 0.1n 2.6u 0 0.2n

.control
run
meas tran qa integ i(voa) from=2.05u to=2.55u
meas tran qb integ i(vob) from=2.05u to=2.55u
meas tran qc integ i(voc) from=2.05u to=2.55u
meas tran qd integ i(vod) from=2.05u to=2.55u
let q_m2ns_fc = 1e15 * qa
let q_m1ns_fc = 1e15 * qb
let q_p1ns_fc = 1e15 * qc
let q_p2ns_fc = 1e15 * qd
* pump current seen through the detector, from the 4 ns span
let kpd_ua = 1e6 * (qd - qa) / 4e-9
echo "q_m2ns_fc = $&q_m2ns_fc"
echo "q_m1ns_fc = $&q_m1ns_fc"
echo "q_p1ns_fc = $&q_p1ns_fc"
echo "q_p2ns_fc = $&q_p2ns_fc"
echo "kpd_ua = $&kpd_ua"
.endc
.end
