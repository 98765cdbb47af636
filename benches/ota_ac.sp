* ==========================================================================
* ota_ac.sp  small-signal Gm, output conductance and input capacitance
* ==========================================================================
* Three copies of the cell at the typical lock bias, outputs held at 1.2 V:
* one driven at its inputs, one at its outputs, one on a single input.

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

* --------------------------------------------------------------------------
* Differential input drive
* --------------------------------------------------------------------------
Vgip  gip    0      dc 1.2 ac 0.5
Vgin  gin    0      dc 1.2 ac 0.5 180
Vgop  gop    0      1.2
Vgon  gon    0      1.2
XG    gip    gin    gop    gon    vbp    vcm    vdd    vss    ota k=1

* --------------------------------------------------------------------------
* Differential output drive
* --------------------------------------------------------------------------
Voip  oip    0      1.2
Voin  oin    0      1.2
Voop  oop    0      dc 1.2 ac 0.5
Voon  oon    0      dc 1.2 ac 0.5 180
XO    oip    oin    oop    oon    vbp    vcm    vdd    vss    ota k=1

* --------------------------------------------------------------------------
* Single input drive
* --------------------------------------------------------------------------
Vsip  sip    0      dc 1.2 ac 1
Vsin  sin    0      1.2
Vsop  sop    0      1.2
Vson  son    0      1.2
XS    sip    sin    sop    son    vbp    vcm    vdd    vss    ota k=1

.option method=gear reltol=1e-5
.control
op
let vsd_tail  = v(vdd) - v(xg.sp)
let vds_load  = 1.2 - v(xg.lp1)
echo "vsd_tail_v = $&vsd_tail"
ac dec 20 1e3 1e8
let gm    = i(vgop) - i(vgon)
let gout  = -(i(voop) - i(voon))
let ph    = 180/pi*cph(gm)
let gmag  = mag(gm)
let greal = real(gout)
let gimag = imag(gout)
let idm   = imag(i(vgip))
let ise   = imag(i(vsip))
meas ac gm_lf     find gmag   at=1e4
meas ac ph_2m     find ph     at=2e6
meas ac gout_lf   find greal  at=1e4
meas ac cdm       find idm    at=2e6
meas ac cse       find ise    at=2e6
meas ac cou       find gimag  at=2e6
meas ac ph_20m    find ph     at=2e7
let gm0_uav          = gm_lf*1e6
let excess_phase_deg = abs(ph_2m)
let phase_2m_deg     = ph_2m
let phase_20m_deg    = ph_20m
let gout_nav         = gout_lf*1e9
let dc_gain_db       = 20*log10(gm_lf/gout_lf)
let cin_dm_ff        = -cdm/(2*pi*2e6*0.5)*1e15
let cin_se_ff        = -cse/(2*pi*2e6)*1e15
let cout_ff          = cou/(2*pi*2e6)*1e15
echo "gm0_uav = $&gm0_uav"
echo "phase_2m_deg = $&phase_2m_deg"
echo "excess_phase_deg = $&excess_phase_deg"
echo "phase_20m_deg = $&phase_20m_deg"
echo "gout_nav = $&gout_nav"
echo "dc_gain_db = $&dc_gain_db"
echo "cin_dm_ff = $&cin_dm_ff"
echo "cin_se_ff = $&cin_se_ff"
echo "cout_ff = $&cout_ff"
.endc
.end
