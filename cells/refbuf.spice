* ==========================================================================
* refbuf.spice  Schmitt buffer for the 2 MHz reference
* ==========================================================================
.subckt refbuf in out vdd vss
* Every gate is 1 um long, not the kit's 0.45 um minimum: at minimum
* length the detector's edges stopped ngspice's transient (timestep too
* small) in the whole loop, and 1 um gates still switch in under 1 ns.

* ==========================================================================
* Schmitt stage, inverting
* ==========================================================================
XMp1   pm    in    vdd   vdd  sg13_hv_pmos w=4u   l=1u     $ outer pull-up
XMp2   x     in    pm    vdd  sg13_hv_pmos w=4u   l=1u     $ inner pull-up
XMp3   vss   x     pm    vdd  sg13_hv_pmos w=2u   l=1u     $ feedback sets the low threshold
XMn2   x     in    nm    vss  sg13_hv_nmos w=2u   l=1u     $ inner pull-down
XMn1   nm    in    vss   vss  sg13_hv_nmos w=2u   l=1u     $ outer pull-down
XMn3   vdd   x     nm    vss  sg13_hv_nmos w=1u   l=1u     $ feedback sets the high threshold
XCx    x     vss   cparasitic c=20f  $ clock net wire load
XCpm   pm    vss   cparasitic c=5f   $ Schmitt net wire load, bounds the flip
XCnm   nm    vss   cparasitic c=5f   $ Schmitt net wire load, bounds the flip

* ==========================================================================
* Output buffer, three inversions
* ==========================================================================
XMp4   y1    x     vdd   vdd  sg13_hv_pmos w=2u   l=1u     $ small first stage
XMn4   y1    x     vss   vss  sg13_hv_nmos w=1u   l=1u     $ small first stage
XMp5   y2    y1    vdd   vdd  sg13_hv_pmos w=4u   l=1u     $ taper by two
XMn5   y2    y1    vss   vss  sg13_hv_nmos w=2u   l=1u     $ taper by two
XMp6   out   y2    vdd   vdd  sg13_hv_pmos w=8u   l=1u     $ drives the detector and wire
XMn6   out   y2    vss   vss  sg13_hv_nmos w=4u   l=1u     $ drives the detector and wire
XCy1   y1    vss   cparasitic c=20f  $ clock net wire load
XCy2   y2    vss   cparasitic c=20f  $ clock net wire load
XCo    out   vss   cparasitic c=20f  $ clock net wire load

.ends refbuf
