* ==========================================================================
* ota_cmfb.sp  CMFB phase margin and offset at a shared node
* ==========================================================================
* Cells of k = 1, 1 and 0.7 drive one output pair loaded by 5.8 pF a side,
* every CMFB live. A common-mode test current gives Z_live; a twin with each
* cell's CMFB gate line held by 1 F gives Z_dead, and T = Z_dead/Z_live - 1
* (the loop gain is zero with the outputs shorted).

* --------------------------------------------------------------------------
* Supply and bias
* --------------------------------------------------------------------------
Vdd   vdd    0      {vdd}
Vss   vss    0      0
Vcm   vcm    0      1.2
Vin   in     0      1.2
Ib    vbp    0      55u
XD1   vbp    vbp    vdd    vdd    sg13_hv_pmos w=20u l=2u
XD2   vbp    vbp    vdd    vdd    sg13_hv_pmos w=20u l=2u
XD3   vbp    vbp    vdd    vdd    sg13_hv_pmos w=20u l=2u
XD4   vbp    vbp    vdd    vdd    sg13_hv_pmos w=20u l=2u

* --------------------------------------------------------------------------
* Shared node, live
* --------------------------------------------------------------------------
XL1   in     in     lp     ln     vbp    vcm    vdd    vss    ota k=1
XL2   in     in     lp     ln     vbp    vcm    vdd    vss    ota k=1
XL3   in     in     lp     ln     vbp    vcmo   vdd    vss    ota k=0.7
Vos   vcmo   vcm    0
CLp   lp     0      5.8p
CLn   ln     0      5.8p
ILp   0      lp     dc 0 ac 1
ILn   0      ln     dc 0 ac 1

* --------------------------------------------------------------------------
* Shared node, CMFB frozen
* --------------------------------------------------------------------------
XF1   in     in     fp     fn     vbp    vcm    vdd    vss    ota k=1
XF2   in     in     fp     fn     vbp    vcm    vdd    vss    ota k=1
XF3   in     in     fp     fn     vbp    vcm    vdd    vss    ota k=0.7
CFp   fp     0      5.8p
CFn   fn     0      5.8p
IFp   0      fp     dc 0 ac 1
IFn   0      fn     dc 0 ac 1
CH1   xf1.cmfb 0    1
CH2   xf2.cmfb 0    1
CH3   xf3.cmfb 0    1

.option method=gear reltol=1e-5
.control
op
let vcm_out = (v(lp)+v(ln))/2
echo "vcm_out_v = $&vcm_out"
* offset: the k = 0.7 cell's reference moved by 3 sigma
* sigma = 4.5 mV um / sqrt(W L) of one sensing device, two pairs averaged
let sig  = 4.5e-3/sqrt(8*0.7*1)
let os3  = 3*sig
let ia0  = v(xl3.lp1) + v(xl3.lp2) + v(xl3.ln1) + v(xl3.ln2)
let ib0  = v(xl1.lp1) + v(xl1.lp2) + v(xl1.ln1) + v(xl1.ln2)
set os3v = $&os3
alter Vos dc = $os3v
op
let ia1  = v(xl3.lp1) + v(xl3.lp2) + v(xl3.ln1) + v(xl3.ln2)
let ib1  = v(xl1.lp1) + v(xl1.lp2) + v(xl1.ln1) + v(xl1.ln2)
let cmfb_os3_mv      = op1.os3*1e3
let load_shift_pct   = 100*abs(ia1/op1.ia0 - 1)
let other_shift_pct  = 100*abs(ib1/op1.ib0 - 1)
echo "cmfb_os3_mv = $&cmfb_os3_mv"
echo "load_shift_pct = $&load_shift_pct"
echo "other_shift_pct = $&other_shift_pct"
alter Vos dc = 0
ac dec 40 1e3 1e9
let zlive = v(lp) + v(ln)
let zdead = v(fp) + v(fn)
let t     = zdead/zlive - 1
let tmag  = mag(t)
let tph   = 180/pi*cph(t)
meas ac fc    when tmag=1 fall=1
meas ac phc   find tph at=fc
meas ac tdc   find tmag at=1e4
meas ac phdc  find tph at=1e4
let cmfb_ugf_mhz  = fc/1e6
let pm_deg        = 180 + phc
let cmfb_dc_db    = 20*log10(tdc)
echo "cmfb_ugf_mhz = $&cmfb_ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "cmfb_dc_db = $&cmfb_dc_db"
echo "phase_dc_deg = $&phdc"
.endc
.end
