* ==========================================================================
* lf_ac.sp  loop-filter impedance and extracted R, C1, C2
* ==========================================================================
* The bias runs the preset's timer, so the operating point has the preset
* off, as it is once the loop runs.
Xbias  ibp   ibn   vcm   vdd  0  bias
Vdd    vdd   0     {vdd}
Iin    0     vctl  dc 0 ac 1
Xlf    vctl  ibp   vdd   0    lf
.save v(vctl)

.control
ac dec 20 100 100meg
let z = v(vctl)
let f = frequency
let w = 2 * pi * f
* total capacitance at 100 Hz, C2 at 50 MHz
meas ac zlo find vm(vctl) at=100
meas ac zhi find vm(vctl) at=50meg
let lf_ctot_pf = 1e12 / (2 * pi * 100 * zlo)
let lf_c2_pf = 1e12 / (2 * pi * 50e6 * zhi)
let lf_c1_pf = lf_ctot_pf - lf_c2_pf
* R from the C1 branch admittance at 100 kHz
let ybr = 1 / z - j(1) * w * lf_c2_pf * 1e-12
let rbrv = real(1 / ybr)
meas ac rbr find rbrv at=100k
let lf_r_kohm = rbr / 1e3
meas ac z100 find vm(vctl) at=100k
meas ac p100 find vp(vctl) at=100k
meas ac z30 find vm(vctl) at=30k
meas ac p30 find vp(vctl) at=30k
let lf_z100k_kohm = z100 / 1e3
let lf_p100k_deg = p100 * 180 / pi
let lf_z30k_kohm = z30 / 1e3
let lf_p30k_deg = p30 * 180 / pi
let lf_fz_khz = 1e-3 / (2 * pi * rbr * lf_c1_pf * 1e-12)
let lf_fp_khz = lf_fz_khz * lf_ctot_pf / lf_c2_pf
echo "lf_r_kohm = $&lf_r_kohm"
echo "lf_c1_pf = $&lf_c1_pf"
echo "lf_c2_pf = $&lf_c2_pf"
echo "lf_ctot_pf = $&lf_ctot_pf"
echo "lf_fz_khz = $&lf_fz_khz"
echo "lf_fp_khz = $&lf_fp_khz"
echo "lf_z30k_kohm = $&lf_z30k_kohm"
echo "lf_p30k_deg = $&lf_p30k_deg"
echo "lf_z100k_kohm = $&lf_z100k_kohm"
echo "lf_p100k_deg = $&lf_p100k_deg"
.endc
.end
