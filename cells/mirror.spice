* ==========================================================================
* mirror.spice  vctl to tail bias, two cascoded copies
* ==========================================================================
.subckt mirror vctl vbp_vco vbp_flt vdd vss

* --------------------------------------------------------------------------
* V-to-I and floor
* --------------------------------------------------------------------------
* A lightly degenerated NMOS: near square law, so the ratio between the
* current at vctl = 2.2 V and at 0.8 V covers both tuning ends. The
* degeneration and the floor put the lock points at 1.05 V (ff_cold) and
* 1.73 V (ss_hot). The floor keeps the master above 100 mV at 0.8 V.
XV   a    vctl sv   vss  sg13_hv_nmos w=2.5u  l=4u    $ gate-only input, 9 to 18 uA at lock
XRv  sv   vss  vss       rppd         w=0.5u  l=24u   $ 12 kohm, softens the square law
XA   a    a    vdd  vdd  sg13_hv_pmos w=10u   l=2u    $ summing diode, 1/4 of an output
* floor reference
XRf  vdd  fr   vss       rppd         w=0.5u  l=460u  $ 240 kohm, 10 uA reference
XFr  fr   fr   vss  vss  sg13_hv_nmos w=5u    l=2u    $ floor reference diode
XFm  a    fr   vss  vss  sg13_hv_nmos w=3u    l=4u    $ 3 uA floor, the master above 100 mV at 0.8 V

* --------------------------------------------------------------------------
* Copies and cascode bias
* --------------------------------------------------------------------------
XB   c2   a    vdd  vdd  sg13_hv_pmos w=10u   l=2u    $ 1:1 into the NMOS input
XBk  k    a    vdd  vdd  sg13_hv_pmos w=10u   l=2u    $ 1:1 into the cascode bias
XK   k    k    vss  vss  sg13_hv_nmos w=1u    l=2u    $ 10x density, vcas tracks current
XCc  c2   k    c1   vss  sg13_hv_nmos w=10u   l=2u    $ input cascode, same density as XE
XC   c1   c2   vss  vss  sg13_hv_nmos w=10u   l=2u    $ input, gate on top of cascode

* --------------------------------------------------------------------------
* Output to the VCO: 4 tail units as a diode
* --------------------------------------------------------------------------
XD1  d1      c2      vss  vss  sg13_hv_nmos w=40u l=2u  $ 4x XC
XE1  vbp_vco k       d1   vss  sg13_hv_nmos w=40u l=2u  $ 4x XCc
XO1a vbp_vco vbp_vco vdd  vdd  sg13_hv_pmos w=20u l=2u  $ tail unit
XO1b vbp_vco vbp_vco vdd  vdd  sg13_hv_pmos w=20u l=2u  $ tail unit
XO1c vbp_vco vbp_vco vdd  vdd  sg13_hv_pmos w=20u l=2u  $ tail unit
XO1d vbp_vco vbp_vco vdd  vdd  sg13_hv_pmos w=20u l=2u  $ tail unit

* --------------------------------------------------------------------------
* Output to the filter: 4 tail units as a diode, then an RC
* --------------------------------------------------------------------------
XD2  d2      c2      vss  vss  sg13_hv_nmos w=40u l=2u  $ 4x XC
XE2  f       k       d2   vss  sg13_hv_nmos w=40u l=2u  $ 4x XCc
XO2a f       f       vdd  vdd  sg13_hv_pmos w=20u l=2u  $ tail unit
XO2b f       f       vdd  vdd  sg13_hv_pmos w=20u l=2u  $ tail unit
XO2c f       f       vdd  vdd  sg13_hv_pmos w=20u l=2u  $ tail unit
XO2d f       f       vdd  vdd  sg13_hv_pmos w=20u l=2u  $ tail unit
* The capacitor goes to vdd: the tails see vdd - vbp, so vdd noise stays
* common to both. Pole near 130 kHz with the 30 tail gates, 1.2 us.
XRc  f       vbp_flt vss       rppd         w=0.5u l=192u  $ 100 kohm, ripple filter
XCfa vdd     vbp_flt cap_cmim  w=57.7u l=57.7u             $ 5 pF, half the ripple capacitor
XCfb vdd     vbp_flt cap_cmim  w=57.7u l=57.7u             $ 5 pF, half the ripple capacitor

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------
XCw1 vbp_vco vss cparasitic c=50f
XCw2 vbp_flt vss cparasitic c=50f
.ends mirror
