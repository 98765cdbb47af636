* ==========================================================================
* ota.spice  degenerated PMOS transconductor with CMFB
* ==========================================================================
* Gm = (i(outp) - i(outn)) / (v(inp) - v(inn)) with i() the current the cell
* drives into each output node; raising inp drives current into outp.
* Every width and current scales by k. Widths are rounded to 10 nm per
* finger; resistors keep their width and grow in length as 1/k.

.subckt ota inp inn outp outn vbp vcm vdd vss k=1

* --------------------------------------------------------------------------
* Sizes
* --------------------------------------------------------------------------
.param wtail  = {floor(20e-6*k*1e8+0.5)*1e-8}
.param wpair  = {4*floor(3.75e-6*k*1e8+0.5)*1e-8}
.param wdeg   = {floor(3e-6*k*1e8+0.5)*1e-8}
.param wload  = {floor(8e-6*k*1e8+0.5)*1e-8}
.param wsense = {floor(8e-6*k*1e8+0.5)*1e-8}
.param lload  = {floor(70e-6/k*1e8+0.5)*1e-8}
.param lsense = {floor(58e-6/k*1e8+0.5)*1e-8}

* --------------------------------------------------------------------------
* Split tails
* --------------------------------------------------------------------------
XTp1  sp     vbp    vdd    vdd    sg13_hv_pmos w={wtail}  l=2u         $ tail unit, 13.75 uA at lock
XTp2  sp     vbp    vdd    vdd    sg13_hv_pmos w={wtail}  l=2u         $ tail unit, 13.75 uA at lock
XTn1  sn     vbp    vdd    vdd    sg13_hv_pmos w={wtail}  l=2u         $ tail unit, 13.75 uA at lock
XTn2  sn     vbp    vdd    vdd    sg13_hv_pmos w={wtail}  l=2u         $ tail unit, 13.75 uA at lock

* --------------------------------------------------------------------------
* Input pair and triode degeneration
* --------------------------------------------------------------------------
* The two triode devices sit side by side between the sources, one gated by
* each input: Gm = gm1/(1 + beta1/(4 beta2)). Wired in series instead, the
* cell gives gm1/(1 + beta1/beta2) and compresses 9 % at 200 mV.
XM1p  outn   inp    sp     sp     sg13_hv_pmos w={wpair}  l=0.7u ng=4  $ gm/Id 6.6 at 27.5 uA
XM1n  outp   inn    sn     sn     sg13_hv_pmos w={wpair}  l=0.7u ng=4  $ gm/Id 6.6 at 27.5 uA
XM2p  sp     inp    sn     sp     sg13_hv_pmos w={wdeg}   l=1.1u       $ beta1/beta2 7.9, flattest Gm
XM2n  sn     inn    sp     sn     sg13_hv_pmos w={wdeg}   l=1.1u       $ beta1/beta2 7.9, flattest Gm

* --------------------------------------------------------------------------
* Degenerated NMOS loads, two units a side
* --------------------------------------------------------------------------
XLp1  outp   cmfb   lp1    vss    sg13_hv_nmos w={wload}  l=4u         $ long, low gds, Vdsat 0.3 V
XLp2  outp   cmfb   lp2    vss    sg13_hv_nmos w={wload}  l=4u         $ long, low gds, Vdsat 0.3 V
XLn1  outn   cmfb   ln1    vss    sg13_hv_nmos w={wload}  l=4u         $ long, low gds, Vdsat 0.3 V
XLn2  outn   cmfb   ln2    vss    sg13_hv_nmos w={wload}  l=4u         $ long, low gds, Vdsat 0.3 V
XRp1  lp1    vss    vss    rppd   w=1u l={lload}                       $ 18 k, 0.25 V
XRp2  lp2    vss    vss    rppd   w=1u l={lload}                       $ 18 k, 0.25 V
XRn1  ln1    vss    vss    rppd   w=1u l={lload}                       $ 18 k, 0.25 V
XRn2  ln2    vss    vss    rppd   w=1u l={lload}                       $ 18 k, 0.25 V

* --------------------------------------------------------------------------
* CMFB, two degenerated sensing pairs
* --------------------------------------------------------------------------
* Gates only on the outputs, so no resistive load. The 15 k resistors set
* the loop gain low enough for 74 deg margin with k = 2.7 on one node.
XTc1  ca     vbp    vdd    vdd    sg13_hv_pmos w={wtail}  l=2u         $ tail unit, 13.75 uA at lock
XTc2  cb     vbp    vdd    vdd    sg13_hv_pmos w={wtail}  l=2u         $ tail unit, 13.75 uA at lock
XRa1  ca     sa1    vss    rppd   w=1u l={lsense}                      $ 15 k, sets loop gain
XRa2  ca     sa2    vss    rppd   w=1u l={lsense}                      $ 15 k, sets loop gain
XRb1  cb     sb1    vss    rppd   w=1u l={lsense}                      $ 15 k, sets loop gain
XRb2  cb     sb2    vss    rppd   w=1u l={lsense}                      $ 15 k, sets loop gain
XSa1  cmfb   vcm    sa1    ca     sg13_hv_pmos w={wsense} l=1u         $ wide, low Vsg for headroom
XSa2  vss    outp   sa2    ca     sg13_hv_pmos w={wsense} l=1u         $ wide, low Vsg for headroom
XSb1  cmfb   vcm    sb1    cb     sg13_hv_pmos w={wsense} l=1u         $ wide, low Vsg for headroom
XSb2  vss    outn   sb2    cb     sg13_hv_pmos w={wsense} l=1u         $ wide, low Vsg for headroom
* diode, one load unit: both reference halves make one unit's current
XD    cmfb   cmfb   dd     vss    sg13_hv_nmos w={wload}  l=4u         $ same as a load unit
XRd   dd     vss    vss    rppd   w=1u l={lload}                       $ same as a load unit

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------
XCwop outp   vss    cparasitic c=20f
XCwon outn   vss    cparasitic c=20f
XCwbp vbp    vss    cparasitic c=50f
XCwcm vcm    vss    cparasitic c=50f
XCwfb cmfb   vss    cparasitic c=50f

.ends ota
