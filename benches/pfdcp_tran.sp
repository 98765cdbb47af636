* ==========================================================================
* pfdcp_tran.sp  detector and pump: charge per cycle, reset, power-up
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
* 2 MHz squares: fb at +20 ns, -20 ns and 0 from ref
* ==========================================================================
Vref   ref   0     pulse(0 {vdd} 100n  2n 2n 248n 500n)
Vfbl   fbl   0     pulse(0 {vdd} 120n  2n 2n 248n 500n)
Vfbe   fbe   0     pulse(0 {vdd} 80n   2n 2n 248n 500n)
Vfbz   fbz   0     pulse(0 {vdd} 100n  2n 2n 248n 500n)

* ==========================================================================
* Three detector and pump pairs, outputs held at 1.5 V
* ==========================================================================
Xpl    ref   fbl   upl  upbl  dnl  dnbl  vdd  0  pfd
Xcl    upl   upbl  dnl  dnbl  ol   ibp  ibn  vdd  0  cp
Vol    ol    0     1.5
Xpe    ref   fbe   upe  upbe  dne  dnbe  vdd  0  pfd
Xce    upe   upbe  dne  dnbe  oe   ibp  ibn  vdd  0  cp
Voe    oe    0     1.5
Xpz    ref   fbz   upz  upbz  dnz  dnbz  vdd  0  pfd
Xcz    upz   upbz  dnz  dnbz  oz   ibp  ibn  vdd  0  cp
Voz    oz    0     1.5

* ==========================================================================
* Zero offset at the ends of the output range: charge sharing and match
* ==========================================================================
Xpo    ref   fbz   upo  upbo  dno  dnbo  vdd  0  pfd
Xco    upo   upbo  dno  dnbo  oo   ibp  ibn  vdd  0  cp
Voo    oo    0     0.8
Xph    ref   fbz   uph  upbh  dnh  dnbh  vdd  0  pfd
Xch    uph   upbh  dnh  dnbh  oh   ibp  ibn  vdd  0  cp
Voh    oh    0     {vdd - 0.8}

* ==========================================================================
* Power-up: supply ramps from 0 in 5 us, inputs start at 6 us
* ==========================================================================
Vramp  vr    0     pwl(0 0 5u {vdd})
Vrr    rr    0     pulse(0 {vdd} 6.1u 2n 2n 248n 500n)
Vrf    rf    0     pulse(0 {vdd} 6.12u 2n 2n 248n 500n)
Xpr    rr    rf    upr  upbr  dnr  dnbr  vr   0  pfd

.option method=gear reltol=1e-4
.save i(vol) i(voe) i(voz) i(voo) i(voh) v(upz) v(dnz) v(xpz.rb) v(upr) v(dnr) v(upl) v(dnl) v(upe) v(dne) v(vdd)
.tran 0.1n 7u 0 0.2n

.control
run
let hv = v(vdd)[0] / 2
meas tran ql integ i(vol) from=2.05u to=2.55u
meas tran qe integ i(voe) from=2.05u to=2.55u
meas tran qz integ i(voz) from=2.05u to=2.55u
meas tran qo integ i(voo) from=2.05u to=2.55u
meas tran qh integ i(voh) from=2.05u to=2.55u
meas tran tr1 when v(xpz.rb)=$&hv fall=5
meas tran tr2 when v(xpz.rb)=$&hv rise=1 td=$&tr1
meas tran tu1 when v(upz)=$&hv rise=5
meas tran tu2 when v(upz)=$&hv fall=1 td=$&tu1
meas tran td1 when v(dnz)=$&hv rise=5
meas tran td2 when v(dnz)=$&hv fall=1 td=$&td1
meas tran upr_max max v(upr) from=0.5u to=6.05u
meas tran dnr_max max v(dnr) from=0.5u to=6.05u
meas tran upr_end find v(upr) at=6.05u
meas tran dnr_end find v(dnr) at=6.05u
meas tran tl1 when v(upl)=$&hv rise=5
meas tran tl2 when v(upl)=$&hv fall=1 td=$&tl1
meas tran te1 when v(dne)=$&hv rise=5
meas tran te2 when v(dne)=$&hv fall=1 td=$&te1
let q_lead_fc = 1e15 * ql
let q_lag_fc = 1e15 * qe
let q_zero_fc = 1e15 * qz
let q_zero_low_fc = 1e15 * qo
let q_zero_high_fc = 1e15 * qh
let reset_ns = 1e9 * (tr2 - tr1)
let up_zero_ns = 1e9 * (tu2 - tu1)
let dn_zero_ns = 1e9 * (td2 - td1)
let up_lead_ns = 1e9 * (tl2 - tl1)
let dn_lag_ns = 1e9 * (te2 - te1)
echo "q_lead_fc = $&q_lead_fc"
echo "q_lag_fc = $&q_lag_fc"
echo "q_zero_fc = $&q_zero_fc"
echo "q_zero_low_fc = $&q_zero_low_fc"
echo "q_zero_high_fc = $&q_zero_high_fc"
echo "reset_ns = $&reset_ns"
echo "up_zero_ns = $&up_zero_ns"
echo "dn_zero_ns = $&dn_zero_ns"
echo "up_lead_ns = $&up_lead_ns"
echo "dn_lag_ns = $&dn_lag_ns"
echo "up_power_v = $&upr_end"
echo "dn_power_v = $&dnr_end"
echo "up_power_max_v = $&upr_max"
echo "dn_power_max_v = $&dnr_max"
.endc
.end
