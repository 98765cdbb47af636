ometune lock: whole circuit from power-up, tone through the slave
* ==========================================================================
* lock.sp  whole circuit from power-up, lock and tone gain
* ==========================================================================
* ngspice's devices are silent in transient, so the balanced master would
* sit on its symmetric solution. Seeded trrandom currents stand in for its
* device noise: the noise bench prints the VCO node's noise current
* density (about 2.8 pA/rtHz), and a 50 ns piecewise-constant draw of
* sigma = density / sqrt(2 x 50 ns) = 8.9 nA has that density up to well
* past 2 MHz. Each draw is a breakpoint, so 50 ns costs a fifth of the
* steps of 10 ns. The slave's AC at the held lock runs from lock_post.tcl
* on the slave's own path.

.include cells/vco.spice
.include cells/bpf.spice
.include cells/loop.spice
.include cells/selftest.spice
.include cells/ometune.spice

.param inoise = 8.9n
.csparam vsupply = {vdd}
.csparam vdigital = {vddd}
.model selftest_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/selftest.vvp"])

* ---- device under test
xdut       vdd 0 ref inp inn outp outn vcm t0 t1 t2 t3
+          vddd rst_n scan_clk scan_en scan_in scan_out  ometune

* ---- supplies, ramped from 0
vvdd       vdd 0 pwl(0 0 5u {vdd})
vvddd      vddd 0 pwl(0 0 5u {vddd})

* ---- reference: 0 to vdd square through 1 kohm, 5 ns edges
vref       refsrc 0 pulse(0 {vdd} 5u 5n 5n 245n 500n)
rref       refsrc ref 1k

* ---- tone: 50 mV peak differential at 2 MHz through 1 kohm a side
vinp       inpsrc 0 dc 1.2 sin(1.2  25m 2meg) ac  0.5
vinn       innsrc 0 dc 1.2 sin(1.2 -25m 2meg) ac -0.5
rinp       inpsrc inp 1k
rinn       innsrc inn 1k

* ---- next stage and pins
cloadp     outp 0 0.5p
cloadn     outn 0 0.5p
cvcm       vcm  0 1p
vtrim3     t3src 0 {vdd}
vtrim0     t0src 0 0
rt3        t3src t3 1k
rt2        t0src t2 1k
rt1        t0src t1 1k
rt0        t0src t0 1k

* ---- tester on the self-test pins, through 1 kohm
* Reset is driven high, low and high once the supplies are up, so that
* every register of the co-simulated counter sees an asserting edge. From
* 24 us on, the counter is read once a window, every 8 us: scan_en low for
* 1.65 us, a capture edge at 1.6 us and 14 shift edges at 10 MHz, all with
* 10 ns edges. Reads every 4 us with 2 ns edges stopped the ss_cold run
* (doc/failures.md item 58).
vrst       rstsrc 0 pwl(0 0 5u {vddd} 6u {vddd} 6.002u 0 7u 0 7.002u {vddd})
rrst       rstsrc rst_n 1k
vsen       sensrc 0 pulse({vddd} 0 24u 10n 10n 1.65u 8u)
rsen       sensrc scan_en 1k
vsclk      sclksrc 0 pwl(0 0
+ 1600n 0 1610n {vddd} 1650n {vddd} 1660n 0 1700n 0 1710n {vddd} 1750n {vddd} 1760n 0 1800n 0 1810n {vddd} 1850n {vddd} 1860n 0
+ 1900n 0 1910n {vddd} 1950n {vddd} 1960n 0 2000n 0 2010n {vddd} 2050n {vddd} 2060n 0 2100n 0 2110n {vddd} 2150n {vddd} 2160n 0
+ 2200n 0 2210n {vddd} 2250n {vddd} 2260n 0 2300n 0 2310n {vddd} 2350n {vddd} 2360n 0 2400n 0 2410n {vddd} 2450n {vddd} 2460n 0
+ 2500n 0 2510n {vddd} 2550n {vddd} 2560n 0 2600n 0 2610n {vddd} 2650n {vddd} 2660n 0 2700n 0 2710n {vddd} 2750n {vddd} 2760n 0
+ 2800n 0 2810n {vddd} 2850n {vddd} 2860n 0 2900n 0 2910n {vddd} 2950n {vddd} 2960n 0 3000n 0 3010n {vddd} 3050n {vddd} 3060n 0
+ 8000n 0) r=0 td=24u
rsclk      sclksrc scan_clk 1k
vsin       sinsrc 0 0
rsin       sinsrc scan_in 1k
cscan      scan_out 0 1p

* ---- device noise of the master's nodes
inoise_ap  0 xdut.xvco.ap dc 0 trrandom(2 50n 0 {inoise} 0)
inoise_an  0 xdut.xvco.an dc 0 trrandom(2 50n 0 {inoise} 0)
inoise_op  0 xdut.vcop    dc 0 trrandom(2 50n 0 {inoise} 0)
inoise_on  0 xdut.vcon    dc 0 trrandom(2 50n 0 {inoise} 0)

* Second-order gear integration, which damps a stiff edge's error where
* the trapezoidal rule rings. With the trapezoidal rule the ff_cold run
* stopped with "timestep too small" at 14.5 us, at a detector reset in the
* pull-in, once the core's plates were drawn equal (doc/failures.md item
* 63). With gear it ran through, and the other corners' figures moved by
* at most 0.15 % in fc_mid (run BU).
.option method=gear

* The step is held at 2 ns or less. The transistors' compiled model has no
* voltage limiting: a 10 ns trial step across a limiter or detector edge
* sent Newton's iterates past 1e9 V, where the model returns NaN, and
* ngspice starts each shorter retry from the last iterate, so the NaN stayed
* and the run stopped with "timestep too small" (doc/failures.md item 25).
.save v(xdut.xloop.refb) v(xdut.xloop.fb) v(xdut.vctl) v(xdut.vcop) v(xdut.vcon) v(xdut.xloop.xlf.z)
+     v(outp) v(outn) v(inpsrc) v(innsrc) v(xdut.ibn) v(xdut.vbp_flt) i(vvdd)
+     v(scan_out) v(scan_clk) v(scan_en)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Run to 180 us at most, so that a lock at 150 us still shows its 30 us
* hold. From 60 us on, the run stops every 5 us and ends only once C1
* (node z, free of the pump's ripple on vctl) has moved by less than 1.5 mV
* over the last 35 us and the edge rule's hold is in: every reference edge
* of the last 31 us has a feedback edge within 10 ns, and vctl stayed
* inside 0.8 V to vdd - 0.8 V, and the counter's last read shows its lock
* flag. lock_post.tcl judges the lock again on the whole record. An edge
* search that finds no edge keeps its old value, so each is preset to -1
* and read as no edge.

* Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole
* circuit, which would shorten every analog step for the counter's sake:
* the default is set back, since the bridges need no analog accuracy.
set xtrtol = 7

let check = 60u
while check < 180u
  stop when time = $&check
  let check = check + 5u
end
tran 5n 180u 0 2n
let level = vsupply / 2
let check = 60u
while check < 180u
  let since = check - 35u
  meas tran lock_z_high max v(xdut.xloop.xlf.z) from = $&since to = $&check
  meas tran lock_z_low  min v(xdut.xloop.xlf.z) from = $&since to = $&check
  let swing = lock_z_high - lock_z_low
  echo "lock: C1 moved $&swing V from $&since to $&check s"
  let held = 0
  if swing < 1.5m
    let held = 1
    let since = check - 31u
    meas tran hold_vctl_high max v(xdut.vctl) from = $&since to = $&check
    meas tran hold_vctl_low  min v(xdut.vctl) from = $&since to = $&check
    if hold_vctl_low < 0.8
      let held = 0
    end
    if hold_vctl_high > vsupply - 0.8
      let held = 0
    end

    * reference edges up to 20 ns before the stop, each with its feedback edge
    let last_edge = check - 20n
    let edge = since
    while held > 0.5
      let hold_ref_edge = -1
      meas tran hold_ref_edge when v(xdut.xloop.refb) = $&level rise = 1 td = $&edge
      if hold_ref_edge < 0
        break
      end
      if hold_ref_edge > last_edge
        break
      end
      let edge = hold_ref_edge - 250n
      let hold_fb_edge = -1
      meas tran hold_fb_edge when v(xdut.xloop.fb) = $&level rise = 1 td = $&edge
      if hold_fb_edge < 0
        let held = 0
      end
      if abs(hold_fb_edge - hold_ref_edge) >= 10n
        let held = 0
      end
      let edge = hold_ref_edge + 1n
    end
    echo "lock: edge rule held from $&since to $&check s: $&held"
  end

  * the last whole read must show the counter's lock flag (bit 12, shown
  * between the first and second shift edges of each read), sampled 25 ns
  * after the first shift edge. It is preset to 0, so that a sample that
  * fails, as one past a stopped run's end does, reads as no flag.
  if held > 0.5
    let flag_at = 25.725u + 8u * floor((check - 25.725u) / 8u)
    let scan_flag_v = 0
    meas tran scan_flag_v find v(scan_out) at = $&flag_at
    if scan_flag_v < vdigital / 2
      let held = 0
    end
    echo "lock: lock flag read at $&flag_at s: $&held"
  end
  if held > 0.5
    break
  end
  let check = check + 5u
  resume
end

let vco  = v(xdut.vcop) - v(xdut.vcon)
let vout = v(outp) - v(outn)
let vin  = v(inpsrc) - v(innsrc)
let isup = -i(vvdd)
wrdata lock.dat v(xdut.xloop.refb) v(xdut.xloop.fb) v(xdut.vctl) vco vout vin isup v(xdut.ibn) v(xdut.vbp_flt) v(scan_out) v(scan_clk) v(scan_en)
.endc
.end
