* ==========================================================================
* limiter.spice  hysteretic comparator squaring the master VCO sine
* ==========================================================================
.subckt limiter inp inn out ib vdd vss

* ==========================================================================
* Tail bias from the ibn unit
* ==========================================================================
XMnb   pb    ib    vss   vss  sg13_hv_nmos w=5u   l=2u    $ ibn unit, 10 uA
XMpb   pb    pb    vdd   vdd  sg13_hv_pmos w=10u  l=2u    $ PMOS unit as diode
XMpt   ts    pb    vdd   vdd  sg13_hv_pmos w=20u  l=2u    $ two units, 20 uA tail
XCpb   pb    vss   cparasitic c=50f    $ bias line wire load

* ==========================================================================
* Input pair with bled diode load
* ==========================================================================
* Bulk at the common source removes the body effect, which leaves headroom
* for the tail at vdd = 3.0 V with the 1.2 V input common mode.
XM1    a     inp   ts    ts   sg13_hv_pmos w=4u   l=0.5u  $ small gate keeps input under 50 fF
XM2    b     inn   ts    ts   sg13_hv_pmos w=4u   l=0.5u  $ small gate keeps input under 50 fF
XM3    a     a     vss   vss  sg13_hv_nmos w=2u   l=1u    $ diode load
XM4    b     b     vss   vss  sg13_hv_nmos w=2u   l=1u    $ diode load
* The bleed keeps each diode at 2.5 uA or more when the pair is fully steered,
* so the losing side never collapses and recovers within a few ns.
XM5    a     pb    vdd   vdd  sg13_hv_pmos w=2.5u l=2u    $ quarter PMOS unit, 2.5 uA bleed
XM6    b     pb    vdd   vdd  sg13_hv_pmos w=2.5u l=2u    $ quarter PMOS unit, 2.5 uA bleed

* ==========================================================================
* Differential to single ended
* ==========================================================================
XM7    c     a     vss   vss  sg13_hv_nmos w=8u   l=1u    $ four times side a: gain
XM8    d     b     vss   vss  sg13_hv_nmos w=8u   l=1u    $ four times side b: gain
XM9    d     d     vdd   vdd  sg13_hv_pmos w=16u  l=1u    $ mirror diode
XM10   c     d     vdd   vdd  sg13_hv_pmos w=16u  l=1u    $ mirror output

* ==========================================================================
* Output buffer
* ==========================================================================
* The Schmitt stage is the hysteresis: its threshold gap at c, divided by
* the gain from the input to c, is about 10 mV at the input. A plain inverter
* here let its own edge kick the slow node c back across its threshold
* (output chatter), and a latching load in the input stage drove the losing
* side to 0 V and took 20 ns to recover.
* The Schmitt stage and output inverter are 1 um long, as in the detector,
* so that the loop's transient runs in ngspice.
XMp11  pm    c     vdd   vdd  sg13_hv_pmos w=1u   l=1u    $ small Schmitt, low load on c
XMp12  e     c     pm    vdd  sg13_hv_pmos w=1u   l=1u    $ small Schmitt, low load on c
XMp13  vss   e     pm    vdd  sg13_hv_pmos w=1u   l=1u    $ feedback, low threshold
XMn12  e     c     nm    vss  sg13_hv_nmos w=0.5u l=1u    $ small Schmitt, low load on c
XMn11  nm    c     vss   vss  sg13_hv_nmos w=0.5u l=1u    $ small Schmitt, low load on c
XMn13  vdd   e     nm    vss  sg13_hv_nmos w=0.5u l=1u    $ feedback, high threshold
XMp14  out   e     vdd   vdd  sg13_hv_pmos w=4u   l=1u    $ drives the detector and wire
XMn14  out   e     vss   vss  sg13_hv_nmos w=2u   l=1u    $ drives the detector and wire

* ==========================================================================
* Wire loads and Schmitt capacitors
* ==========================================================================
* The Schmitt's inner nets carry 50 and 20 fF of MIM, which slows their
* regeneration past the 2 ns step of the whole-circuit transient. With
* wire loads alone the flip was faster than a step, and the lock run at
* ss_cold stopped there (timestep too small).
XCc    c     vss   cparasitic c=10f        $ gain node wire load
XCe    e     vss   cap_cmim w=5.8u l=5.8u  $ 50 fF, regeneration above 1 ns
XCpm   pm    vss   cap_cmim w=3.7u l=3.7u  $ 20 fF, regeneration above 1 ns
XCnm   nm    vss   cap_cmim w=3.7u l=3.7u  $ 20 fF, regeneration above 1 ns
XCo    out   vss   cparasitic c=20f        $ clock net wire load

.ends limiter
