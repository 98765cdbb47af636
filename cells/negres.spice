* ==========================================================================
* negres.spice  complementary cross-coupled negative conductance
* ==========================================================================
* (i(p) - i(n)) = +gm1 (v(p) - v(n)) with gm1 = gm(PMOS) + gm(NMOS). Each
* pair runs on half a tail unit, so its current limit, and so the VCO
* amplitude, follows vbp. The NMOS tail copies a second half unit, which
* keeps the PMOS and NMOS currents equal at DC.

.subckt negres p n vbp vdd vss

* --------------------------------------------------------------------------
* PMOS half
* --------------------------------------------------------------------------
XTp   tp     vbp    vdd    vdd    sg13_hv_pmos w=10u  l=2u             $ half unit, sets amplitude
XPp   p      n      tp     tp     sg13_hv_pmos w=45u  l=1u ng=4        $ gm/Id 17, gm1 1.5 Gm0
XPn   n      p      tp     tp     sg13_hv_pmos w=45u  l=1u ng=4        $ gm/Id 17, gm1 1.5 Gm0

* --------------------------------------------------------------------------
* NMOS half and its mirror
* --------------------------------------------------------------------------
XTr   mr     vbp    vdd    vdd    sg13_hv_pmos w=10u  l=2u             $ half unit, NMOS reference
XMd   mr     mr     vss    vss    sg13_hv_nmos w=10u  l=4u             $ long, matches tail
XMt   tn     mr     vss    vss    sg13_hv_nmos w=10u  l=4u             $ long, Vds 0.34 V at ss_cold
XNp   p      n      tn     vss    sg13_hv_nmos w=20u  l=2u ng=2        $ long, gds 0.27 uA/V
XNn   n      p      tn     vss    sg13_hv_nmos w=20u  l=2u ng=2        $ long, gds 0.27 uA/V

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------
XCwp  p      vss    cparasitic c=20f
XCwn  n      vss    cparasitic c=20f
XCwb  vbp    vss    cparasitic c=50f
XCwm  mr     vss    cparasitic c=50f

.ends negres
