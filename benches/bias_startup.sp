* ==========================================================================
* bias_startup.sp  bias start-up, 5 us and 100 us supply ramps
* ==========================================================================
.param tfast=5u tslow=100u
* --------------------------------------------------------------------------
* Device under test, fast ramp
* --------------------------------------------------------------------------
Vfast  vf 0 dc {vdd} pwl(0 0 {tfast} {vdd})
XBf    ibpf ibnf vcmf vf 0 bias
* 12 NMOS and 8 PMOS units of gate load
XNf1   vf ibnf 0 0 sg13_hv_nmos w=55u l=2u
XNf2   mf ibnf 0 0 sg13_hv_nmos w=5u  l=2u
VNf    vf mf 0
XPf1   0  ibpf vf vf sg13_hv_pmos w=70u l=2u
XPf2   pf ibpf vf vf sg13_hv_pmos w=10u l=2u
VPf    pf 0 0
* --------------------------------------------------------------------------
* Device under test, slow ramp
* --------------------------------------------------------------------------
Vslow  vs 0 dc {vdd} pwl(0 0 {tslow} {vdd})
XBs    ibps ibns vcms vs 0 bias
XNs1   vs ibns 0 0 sg13_hv_nmos w=55u l=2u
XNs2   ms ibns 0 0 sg13_hv_nmos w=5u  l=2u
VNs    vs ms 0
XPs1   0  ibps vs vs sg13_hv_pmos w=70u l=2u
XPs2   ps ibps vs vs sg13_hv_pmos w=10u l=2u
VPs    ps 0 0
.option method=gear reltol=1e-4
.save v(vf) v(vs) v(vcmf) v(vcms) i(vnf) i(vpf) i(vns) i(vps) v(xbf.st) v(xbs.st)
.control
* known good operating point at full supply; a dead point fails the run
op
let in_ok = i(vnf)
let ip_ok = i(vpf)
let vc_ok = v(vcmf)
let vst   = v(xbf.st)
let v90   = 0.9*v(vf)
tran 20n 140u 0 50n
* error against the known good point, each ramp
let enf = abs(i(vnf)/op1.in_ok-1)
let epf = abs(i(vpf)/op1.ip_ok-1)
let ecf = abs(v(vcmf)/op1.vc_ok-1)
let ens = abs(i(vns)/op1.in_ok-1)
let eps = abs(i(vps)/op1.ip_ok-1)
let ecs = abs(v(vcms)/op1.vc_ok-1)
meas tran t90f when v(vf)=op1.v90 cross=1
meas tran t90s when v(vs)=op1.v90 cross=1
meas tran tnf when enf=0.05 cross=last
meas tran tpf when epf=0.05 cross=last
meas tran tcf when ecf=0.05 cross=last
meas tran tns when ens=0.05 cross=last
meas tran tps when eps=0.05 cross=last
meas tran tcs when ecs=0.05 cross=last
* settled values at the end
let nend = length(enf)-1
let in_end = i(vnf)[nend]
let dev_end = max(max(max(enf[nend], epf[nend]), max(ecf[nend], ens[nend])), max(eps[nend], ecs[nend]))
let tf = max(max(tnf, tpf), tcf) - t90f
let ts = max(max(tns, tps), tcs) - t90s
let tw = max(max(tf, ts), 0)
if op1.in_ok lt 5e-6
  let tw = 1e-3
end
if dev_end gt 0.01
  let tw = 1e-3
end
let t_fast_us = tf*1e6
let t_slow_us = ts*1e6
let t_bias_us = tw*1e6
let ibn_ua = op1.in_ok*1e6
let ibp_ua = op1.ip_ok*1e6
let vcm_v = op1.vc_ok
let end_dev_pct = dev_end*100
let start_v = op1.vst
echo "t_fast_us = $&t_fast_us"
echo "t_slow_us = $&t_slow_us"
echo "t_bias_us = $&t_bias_us"
echo "ibn_ua = $&ibn_ua"
echo "ibp_ua = $&ibp_ua"
echo "vcm_v = $&vcm_v"
echo "end_dev_pct = $&end_dev_pct"
echo "start_v = $&start_v"
.endc
.end
