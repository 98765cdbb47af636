* ==========================================================================
* pfd.spice  tri-state phase-frequency detector, static NAND flip-flops
* ==========================================================================

* ==========================================================================
* Gates
* ==========================================================================
* Every gate is 1 um long, not the kit's 0.45 um minimum: at minimum
* length the detector's edges stopped ngspice's transient (timestep too
* small) in the whole loop, and 1 um gates still switch in under 1 ns.

* two-input NAND
.subckt pfd_nand2 a b y vdd vss
XMpa  y   a  vdd vdd  sg13_hv_pmos w=2u   l=1u     $ pull-up about equal to stack
XMpb  y   b  vdd vdd  sg13_hv_pmos w=2u   l=1u     $ pull-up about equal to stack
XMna  y   a  mid vss  sg13_hv_nmos w=2u   l=1u     $ series pair, doubled width
XMnb  mid b  vss vss  sg13_hv_nmos w=2u   l=1u     $ series pair, doubled width
.ends pfd_nand2

* state NAND, skewed low at power-up
.subckt pfd_nand2_low a b y vdd vss
XMpa  y   a  vdd vdd  sg13_hv_pmos w=1u   l=1u     $ weak pull-up sets power-up state
XMpb  y   b  vdd vdd  sg13_hv_pmos w=1u   l=1u     $ weak pull-up sets power-up state
XMna  y   a  mid vss  sg13_hv_nmos w=4u   l=1u     $ strong series pull-down
XMnb  mid b  vss vss  sg13_hv_nmos w=4u   l=1u     $ strong series pull-down
.ends pfd_nand2_low

* state NAND, skewed high at power-up
.subckt pfd_nand2_high a b y vdd vss
XMpa  y   a  vdd vdd  sg13_hv_pmos w=4u   l=1u     $ strong pull-up sets power-up state
XMpb  y   b  vdd vdd  sg13_hv_pmos w=4u   l=1u     $ strong pull-up sets power-up state
XMna  y   a  mid vss  sg13_hv_nmos w=1u   l=1u     $ weak series pull-down
XMnb  mid b  vss vss  sg13_hv_nmos w=1u   l=1u     $ weak series pull-down
.ends pfd_nand2_high

* inverter
.subckt pfd_inv a y vdd vss
XMp   y   a  vdd vdd  sg13_hv_pmos w=2u   l=1u     $ about twice the NMOS for mobility
XMn   y   a  vss vss  sg13_hv_nmos w=1u   l=1u     $ minimum length, fast
.ends pfd_inv

* clock driver, sharpens the flops' clock edges
.subckt pfd_drv a y vdd vss
XMp   y   a  vdd vdd  sg13_hv_pmos w=8u   l=1u     $ four inverter widths
XMn   y   a  vss vss  sg13_hv_nmos w=4u   l=1u     $ four inverter widths
.ends pfd_drv

* slow inverter for the reset delay
.subckt pfd_inv_slow a y vdd vss
XMp   y   a  vdd vdd  sg13_hv_pmos w=1u   l=2u     $ long channel sets reset width
XMn   y   a  vss vss  sg13_hv_nmos w=0.5u l=2u     $ long channel sets reset width
.ends pfd_inv_slow

* always-on transmission gate, matches one inverter delay
.subckt pfd_pass a y vdd vss
XMp   a   vss y  vdd  sg13_hv_pmos w=2u   l=1u     $ same size as inverter PMOS
XMn   a   vdd y  vss  sg13_hv_nmos w=1u   l=1u     $ same size as inverter NMOS
.ends pfd_pass

* resettable flip-flop, D tied high
* Master m is set while the clock is low and cleared by reset; the slave
* q is set by clock high with m high. Reset (rb low) clears both, so a
* reset released while the clock is still high leaves q low.
.subckt pfd_flop clk rb q vdd vss
Xm    clk mb  m   vdd vss  pfd_nand2        $ master set side
Xmb   m   rb  mb  vdd vss  pfd_nand2        $ master clear side
Xs    clk m   sb  vdd vss  pfd_nand2        $ edge set pulse
Xq    sb  qb  q   vdd vss  pfd_nand2_low    $ slave, powers up low
Xqb   q   rb  qb  vdd vss  pfd_nand2_high   $ slave clear side, powers up high
XCq   q   vss     cparasitic c=20f          $ state net wire load
XCm   m   vss     cparasitic c=10f          $ latch net wire load
XCmb  mb  vss     cparasitic c=10f          $ latch net wire load
XCsb  sb  vss     cparasitic c=10f          $ latch net wire load
XCqb  qb  vss     cparasitic c=10f          $ latch net wire load
.ends pfd_flop

* ==========================================================================
* Phase-frequency detector
* ==========================================================================
.subckt pfd ref fb up upb dn dnb vdd vss

* clock buffers
* A flop clocked by a slow edge set itself on the falling edge: its master
* saw the clock low while its set gate still saw it high. The limiter's
* edge at ss_hot was slow enough, and the false dn pulses that followed
* held the loop below lock. Two inverters on each input give both flops
* edges much faster than the master's gate delay.
Xbr1   ref  refn     vdd vss  pfd_inv
Xbr2   refn refc     vdd vss  pfd_drv
Xbf1   fb   fbn      vdd vss  pfd_inv
Xbf2   fbn  fbc      vdd vss  pfd_drv
XCrn   refn vss      cparasitic c=10f  $ buffer net wire load
XCrc   refc vss      cparasitic c=10f  $ buffer net wire load
XCfn   fbn  vss      cparasitic c=10f  $ buffer net wire load
XCfc   fbc  vss      cparasitic c=10f  $ buffer net wire load

* flip-flops
Xfref  refc rb  qup  vdd vss  pfd_flop
Xffb   fbc  rb  qdn  vdd vss  pfd_flop

* reset: NAND of both states, then an even delay chain
* Four long-channel inverters hold the reset pulse at 5 ns or more at the
* fast corner (10.6 ns slow), well clear of the pump's switching time.
Xand   qup  qdn  r0  vdd vss  pfd_nand2
Xd1    r0   r1       vdd vss  pfd_inv_slow
Xd2    r1   r2       vdd vss  pfd_inv_slow
Xd3    r2   r3       vdd vss  pfd_inv_slow
Xd4    r3   rb       vdd vss  pfd_inv_slow
XCr0   r0   vss      cparasitic c=20f  $ reset net wire load
XCr1   r1   vss      cparasitic c=20f  $ reset net wire load
XCr2   r2   vss      cparasitic c=20f  $ reset net wire load
XCr3   r3   vss      cparasitic c=20f  $ reset net wire load
XCrb   rb   vss      cparasitic c=20f  $ reset net wire load

* up outputs, delay-matched pair
Xu1    qup  qupb     vdd vss  pfd_inv
Xu2    qupb up       vdd vss  pfd_inv
Xu3    qup  qupp     vdd vss  pfd_pass
Xu4    qupp upb      vdd vss  pfd_inv
XCu    up   vss      cparasitic c=20f  $ line to the pump
XCu1   qupb vss      cparasitic c=10f  $ output pair wire load
XCu3   qupp vss      cparasitic c=10f  $ output pair wire load
XCub   upb  vss      cparasitic c=20f  $ line to the pump

* dn outputs, delay-matched pair
Xn1    qdn  qdnb     vdd vss  pfd_inv
Xn2    qdnb dn       vdd vss  pfd_inv
Xn3    qdn  qdnp     vdd vss  pfd_pass
Xn4    qdnp dnb      vdd vss  pfd_inv
XCd    dn   vss      cparasitic c=20f  $ line to the pump
XCd1   qdnb vss      cparasitic c=10f  $ output pair wire load
XCd3   qdnp vss      cparasitic c=10f  $ output pair wire load
XCdb   dnb  vss      cparasitic c=20f  $ line to the pump

.ends pfd
