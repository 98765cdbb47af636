* ==========================================================================
* pfdcp_inputs.sp  reference buffer and limiter: duty, delay, hysteresis
* ==========================================================================

* ==========================================================================
* Supply and bias unit
* ==========================================================================
Vdd    vdd   0     {vdd}
XMbn   ibn   ibn   0     0    sg13_hv_nmos w=5u  l=2u
Ibn    vdd   ibn   10u

* ==========================================================================
* Reference buffer: 0 to vdd square through 1 kohm, 5 ns edges
* ==========================================================================
Vrs    rs    0     pulse(0 {vdd} 100n 5n 5n 245n 500n)
Rrs    rs    rin   1k
Xrb    rin   rout  vdd   0    refbuf
Crl    rout  0     20f

* ==========================================================================
* Limiter: 200, 50 and 400 mV peak at 2 MHz, 1.2 V common mode
* ==========================================================================
Vp2    p2    0     sin(1.2 0.1   2meg 0 0 0)
Vn2    n2    0     sin(1.2 -0.1  2meg 0 0 0)
Xl2    p2    n2    o2    ibn  vdd  0  limiter
Vp0    p0    0     sin(1.2 0.025 2meg 0 0 0)
Vn0    n0    0     sin(1.2 -0.025 2meg 0 0 0)
Xl0    p0    n0    o0    ibn  vdd  0  limiter
Vp4    p4    0     sin(1.2 0.2   2meg 0 0 0)
Vn4    n4    0     sin(1.2 -0.2  2meg 0 0 0)
Xl4    p4    n4    o4    ibn  vdd  0  limiter
* slow acquisition end, 1.6 MHz at 200 mV
Vp6    p6    0     sin(1.2 0.1   1.6meg 0 0 0)
Vn6    n6    0     sin(1.2 -0.1  1.6meg 0 0 0)
Xl6    p6    n6    o6    ibn  vdd  0  limiter

* ==========================================================================
* Limiter input capacitance, both output states
* ==========================================================================
Vpa    pa    0     dc 1.25 ac 1
Vna    na    0     dc 1.15
Xla    pa    na    oa    ibn  vdd  0  limiter
Vpb    pb    0     dc 1.15 ac 1
Vnb    nb    0     dc 1.25
Xlb    pb    nb    ob    ibn  vdd  0  limiter

* ==========================================================================
* Limiter hysteresis: differential ramp of +-30 mV, 4 us each way
* ==========================================================================
Vph    ph    0     pwl(0 1.185 4u 1.215 8u 1.185)
Vnh    nh    0     pwl(0 1.215 4u 1.185 8u 1.215)
Xlh    ph    nh    oh    ibn  vdd  0  limiter

.option method=gear reltol=1e-4
.save i(vpa) i(vpb) v(rs) v(rout) v(o2) v(o0) v(o4) v(o6) v(oh) v(ph) v(nh) v(vdd)
.tran 0.1n 8u 0 0.2n

.control
run
let hv = v(vdd)[0] / 2
let vd = v(ph) - v(nh)
* reference buffer
meas tran rbr1 when v(rout)=$&hv rise=3
meas tran rbf1 when v(rout)=$&hv fall=3
meas tran rbr2 when v(rout)=$&hv rise=4
meas tran rsr  when v(rs)=$&hv rise=3
meas tran rsf  when v(rs)=$&hv fall=3
meas tran rbtr trig v(rout) val=0.1*$&hv rise=3 targ v(rout) val=1.9*$&hv rise=3
let refbuf_delay_rise_ns = 1e9 * (rbr1 - rsr)
let refbuf_delay_fall_ns = 1e9 * (rbf1 - rsf)
let refbuf_duty_pct = 100 * (rbf1 - rbr1) / (rbr2 - rbr1)
let refbuf_rise_ns = 1e9 * rbtr
echo "refbuf_delay_rise_ns = $&refbuf_delay_rise_ns"
echo "refbuf_delay_fall_ns = $&refbuf_delay_fall_ns"
echo "refbuf_duty_pct = $&refbuf_duty_pct"
echo "refbuf_rise_ns = $&refbuf_rise_ns"
* limiter at 200 mV: zero crossings at 0.5 us (rising) and 0.75 us (falling) and so on
meas tran l2r when v(o2)=$&hv rise=5
meas tran l2f when v(o2)=$&hv fall=1 td=$&l2r
meas tran l2r2 when v(o2)=$&hv rise=6
meas tran l2tr trig v(o2) val=0.1*$&hv rise=5 targ v(o2) val=1.9*$&hv rise=5
meas tran l2tf trig v(o2) val=1.9*$&hv fall=1 td=$&l2r targ v(o2) val=0.1*$&hv fall=1 td=$&l2r
let period = 0.5e-6
let t0 = floor(l2r / period) * period
let lim_delay_rise_ns = 1e9 * (l2r - t0)
let lim_delay_fall_ns = 1e9 * (l2f - t0 - period / 2)
let lim_duty_pct = 100 * (l2f - l2r) / (l2r2 - l2r)
let lim_rise_ns = 1e9 * l2tr
let lim_fall_ns = 1e9 * l2tf
echo "lim_delay_rise_ns = $&lim_delay_rise_ns"
echo "lim_delay_fall_ns = $&lim_delay_fall_ns"
echo "lim_duty_pct = $&lim_duty_pct"
echo "lim_rise_ns = $&lim_rise_ns"
echo "lim_fall_ns = $&lim_fall_ns"
* limiter at 50 mV and 400 mV
meas tran l0r when v(o0)=$&hv rise=5
meas tran l0f when v(o0)=$&hv fall=1 td=$&l0r
meas tran l0r2 when v(o0)=$&hv rise=6
let lim50_duty_pct = 100 * (l0f - l0r) / (l0r2 - l0r)
let lim50_delay_rise_ns = 1e9 * (l0r - floor(l0r / period) * period)
meas tran l4r when v(o4)=$&hv rise=5
meas tran l4f when v(o4)=$&hv fall=1 td=$&l4r
meas tran l4r2 when v(o4)=$&hv rise=6
let lim400_duty_pct = 100 * (l4f - l4r) / (l4r2 - l4r)
let lim400_delay_rise_ns = 1e9 * (l4r - floor(l4r / period) * period)
echo "lim50_duty_pct = $&lim50_duty_pct"
echo "lim50_delay_rise_ns = $&lim50_delay_rise_ns"
echo "lim400_duty_pct = $&lim400_duty_pct"
echo "lim400_delay_rise_ns = $&lim400_delay_rise_ns"
* limiter at 1.6 MHz
meas tran l6r when v(o6)=$&hv rise=4
meas tran l6f when v(o6)=$&hv fall=1 td=$&l6r
meas tran l6r2 when v(o6)=$&hv rise=5
let lim16_duty_pct = 100 * (l6f - l6r) / (l6r2 - l6r)
echo "lim16_duty_pct = $&lim16_duty_pct"
* hysteresis from the ramp
meas tran thu when v(oh)=$&hv rise=1
meas tran thd when v(oh)=$&hv fall=1
let vtrip_up = 30e-3 * (thu - 2e-6) / 2e-6
let vtrip_dn = -30e-3 * (thd - 6e-6) / 2e-6
let lim_hyst_mv = 1e3 * (vtrip_up - vtrip_dn)
let lim_trip_mid_mv = 1e3 * (vtrip_up + vtrip_dn) / 2
echo "lim_hyst_mv = $&lim_hyst_mv"
echo "lim_trip_mid_mv = $&lim_trip_mid_mv"
* input capacitance at 2 MHz
ac lin 1 2meg 2meg
let cina = -imag(i(vpa)) / (2 * pi * 2e6)
let cinb = -imag(i(vpb)) / (2 * pi * 2e6)
let lim_cin_high_ff = 1e15 * cina
let lim_cin_low_ff = 1e15 * cinb
echo "lim_cin_high_ff = $&lim_cin_high_ff"
echo "lim_cin_low_ff = $&lim_cin_low_ff"
.endc
.end
