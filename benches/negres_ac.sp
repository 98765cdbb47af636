* ==========================================================================
* negres_ac.sp  small-signal gm1, node capacitance and DC residue
* ==========================================================================
* p and n held at 1.2 V with a differential AC drive. The residue is the DC
* current the cell leaves on each node, for the CMFBs to absorb. The tail
* current follows the same first guess of the locked bias as negres_df.

* tune: the corner's locked tail current against typical, a corner parameter
.param itail = {55u*tune}

* --------------------------------------------------------------------------
* Supply and bias
* --------------------------------------------------------------------------
Vdd   vdd    0      {vdd}
Vss   vss    0      0
Ib    vbp    0      {itail}
XD1   vbp    vbp    vdd    vdd    sg13_hv_pmos w=20u l=2u
XD2   vbp    vbp    vdd    vdd    sg13_hv_pmos w=20u l=2u
XD3   vbp    vbp    vdd    vdd    sg13_hv_pmos w=20u l=2u
XD4   vbp    vbp    vdd    vdd    sg13_hv_pmos w=20u l=2u

* --------------------------------------------------------------------------
* Cell under test
* --------------------------------------------------------------------------
Vp    p      0      dc 1.2 ac 0.5
Vn    n      0      dc 1.2 ac 0.5 180
XN    p      n      vbp    vdd    vss    negres

.option method=gear reltol=1e-5
.control
op
let resid_na    = i(vp)*1e9
let vds_ntail_v = v(xn.tn)
let vsd_ptail_v = v(vdd) - v(xn.tp)
echo "resid_na = $&resid_na"
echo "vds_ntail_v = $&vds_ntail_v"
echo "vsd_ptail_v = $&vsd_ptail_v"
ac dec 20 1e4 1e8
let g1   = i(vp) - i(vn)
let g1r  = real(g1)
let g1i  = imag(g1)
meas ac gm1_lf  find g1r at=1e4
meas ac gm1_2m  find g1r at=2e6
meas ac im_2m   find g1i at=2e6
let gm1_uav    = gm1_lf*1e6
let gm1_2m_uav = gm1_2m*1e6
let cnode_ff   = -im_2m/(2*pi*2e6)*1e15
echo "gm1_uav = $&gm1_uav"
echo "gm1_2m_uav = $&gm1_2m_uav"
echo "cnode_ff = $&cnode_ff"
.endc
.end
