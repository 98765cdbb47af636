* ==========================================================================
* negres_df.sp  Gm1_eff(A) against Gm0_eff(A) at 2 MHz, VCO amplitude
* ==========================================================================
* Each amplitude has its own negres and its own ota wired as a positive
* conductance (inputs crossed onto its outputs), both driven by ideal
* sines of A peak differential at 2 MHz around 1.2 V. The in-phase
* fundamental of (i(p) - i(n)) over the last period gives G_eff(A). The VCO
* settles where Gm1_eff(A) = Gm0_eff(A).
* The tail current follows a first guess of the locked bias at each corner,
* told apart by the supply: 0.6x at 3.6 V (ff_cold), 1.7x at 3.0 V (ss).

* tune: the corner's locked tail current against typical, a corner parameter
.param itail = {55u*tune}

* --------------------------------------------------------------------------
* Supply and bias
* --------------------------------------------------------------------------
Vdd   vdd    0      {vdd}
Vss   vss    0      0
Vcm   vcm    0      1.2
Ib    vbp    0      {itail}
XD1   vbp    vbp    vdd    vdd    sg13_hv_pmos w=20u l=2u
XD2   vbp    vbp    vdd    vdd    sg13_hv_pmos w=20u l=2u
XD3   vbp    vbp    vdd    vdd    sg13_hv_pmos w=20u l=2u
XD4   vbp    vbp    vdd    vdd    sg13_hv_pmos w=20u l=2u

* --------------------------------------------------------------------------
* One amplitude: negres and ota conductance
* --------------------------------------------------------------------------
.subckt dfpair vbp vcm vdd vss amp=20m
Vp    p      0      dc 1.2 sin(1.2 {amp/2}  2e6 0 0 0)
Vn    n      0      dc 1.2 sin(1.2 {-amp/2} 2e6 0 0 0)
Vq    q      0      dc 1.2 sin(1.2 {amp/2}  2e6 0 0 0)
Vr    r      0      dc 1.2 sin(1.2 {-amp/2} 2e6 0 0 0)
XG1   p      n      vbp    vdd    vss    negres
XG0   r      q      q      r      vbp    vcm    vdd    vss    ota k=1
.ends dfpair

XA020 vbp    vcm    vdd    vss    dfpair amp=20m
XA050 vbp    vcm    vdd    vss    dfpair amp=50m
XA100 vbp    vcm    vdd    vss    dfpair amp=100m
XA150 vbp    vcm    vdd    vss    dfpair amp=150m
XA200 vbp    vcm    vdd    vss    dfpair amp=200m
XA250 vbp    vcm    vdd    vss    dfpair amp=250m
XA300 vbp    vcm    vdd    vss    dfpair amp=300m
XA350 vbp    vcm    vdd    vss    dfpair amp=350m
XA400 vbp    vcm    vdd    vss    dfpair amp=400m

.option method=gear reltol=1e-5 abstol=1e-13
.tran 2n 2u 1u
.control
run
let s = sin(2*pi*2e6*time)

let w1 = (i(v.xa020.vp) - i(v.xa020.vn))*s
let w0 = -(i(v.xa020.vq) - i(v.xa020.vr))*s
meas tran q1_020 integ w1 from=1.5u to=2u
meas tran q0_020 integ w0 from=1.5u to=2u
let g1_020 = q1_020*2/0.5u/20m
let g0_020 = q0_020*2/0.5u/20m
let w1 = (i(v.xa050.vp) - i(v.xa050.vn))*s
let w0 = -(i(v.xa050.vq) - i(v.xa050.vr))*s
meas tran q1_050 integ w1 from=1.5u to=2u
meas tran q0_050 integ w0 from=1.5u to=2u
let g1_050 = q1_050*2/0.5u/50m
let g0_050 = q0_050*2/0.5u/50m
let w1 = (i(v.xa100.vp) - i(v.xa100.vn))*s
let w0 = -(i(v.xa100.vq) - i(v.xa100.vr))*s
meas tran q1_100 integ w1 from=1.5u to=2u
meas tran q0_100 integ w0 from=1.5u to=2u
let g1_100 = q1_100*2/0.5u/100m
let g0_100 = q0_100*2/0.5u/100m
let w1 = (i(v.xa150.vp) - i(v.xa150.vn))*s
let w0 = -(i(v.xa150.vq) - i(v.xa150.vr))*s
meas tran q1_150 integ w1 from=1.5u to=2u
meas tran q0_150 integ w0 from=1.5u to=2u
let g1_150 = q1_150*2/0.5u/150m
let g0_150 = q0_150*2/0.5u/150m
let w1 = (i(v.xa200.vp) - i(v.xa200.vn))*s
let w0 = -(i(v.xa200.vq) - i(v.xa200.vr))*s
meas tran q1_200 integ w1 from=1.5u to=2u
meas tran q0_200 integ w0 from=1.5u to=2u
let g1_200 = q1_200*2/0.5u/200m
let g0_200 = q0_200*2/0.5u/200m
let w1 = (i(v.xa250.vp) - i(v.xa250.vn))*s
let w0 = -(i(v.xa250.vq) - i(v.xa250.vr))*s
meas tran q1_250 integ w1 from=1.5u to=2u
meas tran q0_250 integ w0 from=1.5u to=2u
let g1_250 = q1_250*2/0.5u/250m
let g0_250 = q0_250*2/0.5u/250m
let w1 = (i(v.xa300.vp) - i(v.xa300.vn))*s
let w0 = -(i(v.xa300.vq) - i(v.xa300.vr))*s
meas tran q1_300 integ w1 from=1.5u to=2u
meas tran q0_300 integ w0 from=1.5u to=2u
let g1_300 = q1_300*2/0.5u/300m
let g0_300 = q0_300*2/0.5u/300m
let w1 = (i(v.xa350.vp) - i(v.xa350.vn))*s
let w0 = -(i(v.xa350.vq) - i(v.xa350.vr))*s
meas tran q1_350 integ w1 from=1.5u to=2u
meas tran q0_350 integ w0 from=1.5u to=2u
let g1_350 = q1_350*2/0.5u/350m
let g0_350 = q0_350*2/0.5u/350m
let w1 = (i(v.xa400.vp) - i(v.xa400.vn))*s
let w0 = -(i(v.xa400.vq) - i(v.xa400.vr))*s
meas tran q1_400 integ w1 from=1.5u to=2u
meas tran q0_400 integ w0 from=1.5u to=2u
let g1_400 = q1_400*2/0.5u/400m
let g0_400 = q0_400*2/0.5u/400m
let amps = vector(9)
let g1v = vector(9)
let g0v = vector(9)
let amps[0] = 20
let g1v[0] = g1_020
let g0v[0] = g0_020
let amps[1] = 50
let g1v[1] = g1_050
let g0v[1] = g0_050
let amps[2] = 100
let g1v[2] = g1_100
let g0v[2] = g0_100
let amps[3] = 150
let g1v[3] = g1_150
let g0v[3] = g0_150
let amps[4] = 200
let g1v[4] = g1_200
let g0v[4] = g0_200
let amps[5] = 250
let g1v[5] = g1_250
let g0v[5] = g0_250
let amps[6] = 300
let g1v[6] = g1_300
let g0v[6] = g0_300
let amps[7] = 350
let g1v[7] = g1_350
let g0v[7] = g0_350
let amps[8] = 400
let g1v[8] = g1_400
let g0v[8] = g0_400
let gm1_020_uav = g1_020*1e6
echo "gm1_020_uav = $&gm1_020_uav"
let gm0_020_uav = g0_020*1e6
echo "gm0_020_uav = $&gm0_020_uav"
let gm1_050_uav = g1_050*1e6
echo "gm1_050_uav = $&gm1_050_uav"
let gm0_050_uav = g0_050*1e6
echo "gm0_050_uav = $&gm0_050_uav"
let gm1_100_uav = g1_100*1e6
echo "gm1_100_uav = $&gm1_100_uav"
let gm0_100_uav = g0_100*1e6
echo "gm0_100_uav = $&gm0_100_uav"
let gm1_150_uav = g1_150*1e6
echo "gm1_150_uav = $&gm1_150_uav"
let gm0_150_uav = g0_150*1e6
echo "gm0_150_uav = $&gm0_150_uav"
let gm1_200_uav = g1_200*1e6
echo "gm1_200_uav = $&gm1_200_uav"
let gm0_200_uav = g0_200*1e6
echo "gm0_200_uav = $&gm0_200_uav"
let gm1_250_uav = g1_250*1e6
echo "gm1_250_uav = $&gm1_250_uav"
let gm0_250_uav = g0_250*1e6
echo "gm0_250_uav = $&gm0_250_uav"
let gm1_300_uav = g1_300*1e6
echo "gm1_300_uav = $&gm1_300_uav"
let gm0_300_uav = g0_300*1e6
echo "gm0_300_uav = $&gm0_300_uav"
let gm1_350_uav = g1_350*1e6
echo "gm1_350_uav = $&gm1_350_uav"
let gm0_350_uav = g0_350*1e6
echo "gm0_350_uav = $&gm0_350_uav"
let gm1_400_uav = g1_400*1e6
echo "gm1_400_uav = $&gm1_400_uav"
let gm0_400_uav = g0_400*1e6
echo "gm0_400_uav = $&gm0_400_uav"
let ratio_020 = g1_020/g0_020
echo "gm1_ratio_small = $&ratio_020"
* first sign change of Gm1_eff - Gm0_eff, linear interpolation
let d = g1v - g0v
let amp_mv = 0
let i = 1
while i < length(d)
  if amp_mv = 0
    if d[i] <= 0
      let amp_mv = amps[i-1] + (amps[i]-amps[i-1])*d[i-1]/(d[i-1]-d[i])
    end
  end
  let i = i + 1
end
echo "vco_amp_mv = $&amp_mv"
.endc
.end
