* ==========================================================================
* ota_noise.sp  noise excess factor from .noise
* ==========================================================================
* The differential output current, outputs held at 1.2 V, is read as a
* voltage across 1 ohm. NEF = S_i/(4kT Gm) = onoise*inoise/(4kT). The
* ideal 1 Mohm reference gives 4kT at the simulated temperature.

* --------------------------------------------------------------------------
* Supply and bias
* --------------------------------------------------------------------------
Vdd   vdd    0      {vdd}
Vss   vss    0      0
Vcm   vcm    0      1.2
Ib    vbp    0      55u
XD1   vbp    vbp    vdd    vdd    sg13_hv_pmos w=20u l=2u
XD2   vbp    vbp    vdd    vdd    sg13_hv_pmos w=20u l=2u
XD3   vbp    vbp    vdd    vdd    sg13_hv_pmos w=20u l=2u
XD4   vbp    vbp    vdd    vdd    sg13_hv_pmos w=20u l=2u
* bias line noise kept out of the cell figure
Cbp   vbp    0      1

* --------------------------------------------------------------------------
* Cell, differential input, current read-out
* --------------------------------------------------------------------------
Vic   ic     0      1.2
Vid   id     0      dc 0 ac 1
Eip   inp    ic     id     0      0.5
Ein   inn    ic     id     0      -0.5
Vop   outp   0      1.2
Von   outn   0      1.2
Hp    nout   nmid   Vop    1
Hn    nmid   0      Von    -1
XO    inp    inn    outp   outn   vbp    vcm    vdd    vss    ota k=1

* --------------------------------------------------------------------------
* Temperature reference
* --------------------------------------------------------------------------
Vrf   rf     0      dc 0 ac 1
Rrs   rf     nref   1e12
Rref  nref   0      1Meg

.control
noise v(nout) Vid lin 21 1e6 3e6
setplot noise1
let nef = onoise_spectrum*inoise_spectrum
let gmn = onoise_spectrum/inoise_spectrum
* point 10 of 21 is 2 MHz
let s2m   = nef[10]
let g2m   = gmn[10]
let nefav = mean(nef)
noise v(nref) Vrf lin 3 1e6 3e6
setplot noise3
let fourkt = onoise_spectrum^2/1Meg
let kt4 = fourkt[1]
let nef_2m   = noise1.s2m/kt4
let nef_avg  = noise1.nefav/kt4
let gm_noise_uav = noise1.g2m*1e6
echo "nef_2m = $&nef_2m"
echo "nef_avg = $&nef_avg"
echo "gm_noise_uav = $&gm_noise_uav"
.endc
.end
