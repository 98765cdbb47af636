ometune lvlshift: reference and master clocks shifted onto vddd
* ==========================================================================
* lvlshift.sp  clock level shifters on the reference and limiter outputs
* ==========================================================================
* Each shifter sits on a real source cell with the loop's own load on that
* net, and drives a flop clock pin and its wire. The detector is stood in
* for by its input inverter: the whole cell tripled the deck's devices and
* its run time. One deck runs 1 MHz and then 5 MHz (alterparam and reset),
* and lvlshift_post.tcl reads both records.

.param freq = 1meg

* ==========================================================================
* Supplies and bias
* ==========================================================================
vvdd       vdd   0  {vdd}
vvddd      vddd  0  {vddd}
xbias      ibp ibn vcm vdd 0  bias
cvcm       vcm   0  1p                                  $ the transconductors' CMFB gates

* ==========================================================================
* Reference: 0 to vdd square through 1 kohm, 5 ns edges
* ==========================================================================
vref       refsrc 0  pulse(0 {vdd} 100n 5n 5n {0.5 / freq - 5n} {1 / freq})
rref       refsrc ref 1k
xrefbuf    ref refb vdd 0  refbuf

* ==========================================================================
* Master: 200 mV peak differential about 1.2 V through 1 kohm a side
* ==========================================================================
vvcop      vcopsrc 0  sin(1.2  0.1 {freq})
vvcon      vconsrc 0  sin(1.2 -0.1 {freq})
rvcop      vcopsrc vcop 1k
rvcon      vconsrc vcon 1k
xlimiter   vcop vcon fb ibn vdd 0  limiter

* ==========================================================================
* Loop's load on both clock nets
* ==========================================================================
xdet_pref  refn refb vdd vdd  sg13_hv_pmos w=2u l=1u      $ detector's input inverter
xdet_nref  refn refb 0   0    sg13_hv_nmos w=1u l=1u
xdet_pfb   fbn  fb   vdd vdd  sg13_hv_pmos w=2u l=1u
xdet_nfb   fbn  fb   0   0    sg13_hv_nmos w=1u l=1u
xwire_refn refn 0  cparasitic c=10f
xwire_fbn  fbn  0  cparasitic c=10f
xwire_refb refb 0  cparasitic c=20f
xwire_fb   fb   0  cparasitic c=20f

* ==========================================================================
* Shifters, each into a flop clock pin and its wire
* ==========================================================================
xshift_ref refb clk_ref vddd 0  lvlshift
xshift_vco fb   clk_vco vddd 0  lvlshift
cflop_ref  clk_ref 0  10f
cflop_vco  clk_vco 0  10f

.option method=gear reltol=1e-4
.save v(vdd) v(vddd) v(refb) v(fb) v(clk_ref) v(clk_vco)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

tran 0.1n 6u 0 2n
wrdata lvlshift_1mhz.dat v(vdd) v(vddd) v(refb) v(fb) v(clk_ref) v(clk_vco)

alterparam freq = 5meg
reset
tran 0.1n 3u 0 2n
wrdata lvlshift_5mhz.dat v(vdd) v(vddd) v(refb) v(fb) v(clk_ref) v(clk_vco)
.endc
.end
