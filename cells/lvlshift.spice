* ==========================================================================
* lvlshift.spice  clock level shifter from vdd to vddd
* ==========================================================================
.subckt lvlshift in out vddd vss
* The input swings 0 to vdd (3.6 V at most) while the stage runs on vddd,
* so both input gates are hv devices. Their pull-up sees only vddd of
* gate drive (1.08 V at ss_cold) against 3 V or more on the pull-down, so
* the PMOS is made wide and the NMOS narrow to keep rise and fall equal.
* Every gate is 1 um long, as in the reference buffer, whose minimum-length
* edges stopped ngspice's transient in the whole loop (timestep too small).
* The two inversions leave out in phase with in.

* ==========================================================================
* hv input inverter
* ==========================================================================
XMp1   x     in    vddd  vddd  sg13_hv_pmos w=4u   l=1u     $ weak drive at 1.08 V, made wide
XMn1   x     in    vss   vss   sg13_hv_nmos w=1u   l=1u     $ full vdd of drive, kept small
XCx    x     vss   cparasitic c=5f                          $ short inner net

* ==========================================================================
* lv restoring inverter
* ==========================================================================
XMp2   out   x     vddd  vddd  sg13_lv_pmos w=2u   l=1u     $ drives a flop clock pin and wire
XMn2   out   x     vss   vss   sg13_lv_nmos w=1u   l=1u     $ half the PMOS for mobility
XCo    out   vss   cparasitic c=20f                         $ clock net wire load

.ends lvlshift
