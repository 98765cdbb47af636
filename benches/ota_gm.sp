* ==========================================================================
* ota_gm.sp  transconductance and its compression versus amplitude
* ==========================================================================
* The input is A*sin(theta) and the DC sweep runs theta over one period, so
* integrating i*sin(theta) gives the quasi-static describing function Gm(A).
* Outputs are held at 1.2 V. Gm0 is taken at A = 1 mV. The tuned set runs
* at the corner's first guess of the locked bias, as negres_df does.

* --------------------------------------------------------------------------
* Supply and bias
* --------------------------------------------------------------------------
Vdd   vdd    0      {vdd}
Vss   vss    0      0
Vcm   vcm    0      1.2
Vth   theta  0      0

* vbp diodes of four tail units at 0.6x, 1x and 1.7x
.subckt vbpdiode vbp vdd
XD1   vbp    vbp    vdd    vdd    sg13_hv_pmos w=20u l=2u
XD2   vbp    vbp    vdd    vdd    sg13_hv_pmos w=20u l=2u
XD3   vbp    vbp    vdd    vdd    sg13_hv_pmos w=20u l=2u
XD4   vbp    vbp    vdd    vdd    sg13_hv_pmos w=20u l=2u
.ends vbpdiode
* first guess of the locked bias at each corner, told apart by the supply
* tune: the corner's locked tail current against typical, a corner parameter
Ibtu  vbptu  0      {55u*tune}
XBtu  vbptu  vdd    vbpdiode
Ib06  vbp06  0      33u
Ib10  vbp10  0      55u
Ib17  vbp17  0      93.5u
XB06  vbp06  vdd    vbpdiode
XB10  vbp10  vdd    vbpdiode
XB17  vbp17  vdd    vbpdiode

* --------------------------------------------------------------------------
* Cells under test, one per amplitude
* --------------------------------------------------------------------------
.subckt gmcell vbp vcm vdd vss theta amp=1m
Bip   inp    0      v = 1.2 + 0.5*{amp}*sin(v(theta))
Bin   inn    0      v = 1.2 - 0.5*{amp}*sin(v(theta))
Vop   outp   0      1.2
Von   outn   0      1.2
Bi    iout   0      v = i(Vop) - i(Von)
XO    inp    inn    outp   outn   vbp    vcm    vdd    vss    ota k=1
.ends gmcell
XA001 vbp10  vcm    vdd    vss    theta  gmcell amp=1m
XA020 vbp10  vcm    vdd    vss    theta  gmcell amp=20m
XA200 vbp10  vcm    vdd    vss    theta  gmcell amp=200m
XA350 vbp10  vcm    vdd    vss    theta  gmcell amp=350m
XL001 vbp06  vcm    vdd    vss    theta  gmcell amp=1m
XH001 vbp17  vcm    vdd    vss    theta  gmcell amp=1m
XT001 vbptu  vcm    vdd    vss    theta  gmcell amp=1m
XT200 vbptu  vcm    vdd    vss    theta  gmcell amp=200m
XT350 vbptu  vcm    vdd    vss    theta  gmcell amp=350m

.option method=gear reltol=1e-5 abstol=1e-15
.control
dc Vth 0 6.283185307 0.00872664626
let s = sin(v(theta))
let pa001 = v(xa001.iout)*s
let pa020 = v(xa020.iout)*s
let pa200 = v(xa200.iout)*s
let pa350 = v(xa350.iout)*s
let pl001 = v(xl001.iout)*s
let ph001 = v(xh001.iout)*s
let pt001 = v(xt001.iout)*s
let pt200 = v(xt200.iout)*s
let pt350 = v(xt350.iout)*s
meas dc qa001 integ pa001 from=0 to=6.283185307
meas dc qa020 integ pa020 from=0 to=6.283185307
meas dc qa200 integ pa200 from=0 to=6.283185307
meas dc qa350 integ pa350 from=0 to=6.283185307
meas dc ql001 integ pl001 from=0 to=6.283185307
meas dc qh001 integ ph001 from=0 to=6.283185307
meas dc qt001 integ pt001 from=0 to=6.283185307
meas dc qt200 integ pt200 from=0 to=6.283185307
meas dc qt350 integ pt350 from=0 to=6.283185307
let gm0     = qa001/(pi*1m)
let gm020   = qa020/(pi*20m)
let gm200   = qa200/(pi*200m)
let gm350   = qa350/(pi*350m)
let gm_lo   = ql001/(pi*1m)
let gm_hi   = qh001/(pi*1m)
let gmt0    = qt001/(pi*1m)
let gmt200  = qt200/(pi*200m)
let gmt350  = qt350/(pi*350m)
let gm_tuned_uav        = gmt0*1e6
let dgm_tuned_200_pct   = abs(100*(gmt200/gmt0 - 1))
let dgm_tuned_350_pct   = abs(100*(gmt350/gmt0 - 1))
let gm0_uav      = gm0*1e6
let dgm_020_signed_pct = 100*(gm020/gm0 - 1)
let dgm_020_pct  = abs(dgm_020_signed_pct)
let dgm_200_signed_pct = 100*(gm200/gm0 - 1)
let dgm_200_pct  = abs(dgm_200_signed_pct)
let dgm_350_signed_pct = 100*(gm350/gm0 - 1)
let dgm_350_pct  = abs(dgm_350_signed_pct)
let gm_06x_uav   = gm_lo*1e6
let gm_17x_uav   = gm_hi*1e6
let gm_06x_ratio = gm_lo/gm0
let gm_17x_ratio = gm_hi/gm0
echo "gm0_uav = $&gm0_uav"
echo "dgm_020_pct = $&dgm_020_pct"
echo "dgm_020_signed_pct = $&dgm_020_signed_pct"
echo "dgm_200_pct = $&dgm_200_pct"
echo "dgm_200_signed_pct = $&dgm_200_signed_pct"
echo "dgm_350_pct = $&dgm_350_pct"
echo "dgm_350_signed_pct = $&dgm_350_signed_pct"
echo "gm_06x_uav = $&gm_06x_uav"
echo "gm_17x_uav = $&gm_17x_uav"
echo "gm_06x_ratio = $&gm_06x_ratio"
echo "gm_17x_ratio = $&gm_17x_ratio"
echo "gm_tuned_uav = $&gm_tuned_uav"
echo "dgm_tuned_200_pct = $&dgm_tuned_200_pct"
echo "dgm_tuned_350_pct = $&dgm_tuned_350_pct"
.endc
.end
