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
.include cells/ometune.spice

.param inoise = 8.9n

* ---- device under test
xdut       vdd 0 ref inp inn outp outn vcm t0 t1 t2 t3  ometune

* ---- supply, ramped from 0
vvdd       vdd 0 pwl(0 0 5u {vdd})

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

* ---- device noise of the master's nodes
inoise_ap  0 xdut.xvco.ap dc 0 trrandom(2 50n 0 {inoise} 0)
inoise_an  0 xdut.xvco.an dc 0 trrandom(2 50n 0 {inoise} 0)
inoise_op  0 xdut.vcop    dc 0 trrandom(2 50n 0 {inoise} 0)
inoise_on  0 xdut.vcon    dc 0 trrandom(2 50n 0 {inoise} 0)

.option method=trap

* The step is held at 2 ns or less. The transistors' compiled model has no
* voltage limiting: a 10 ns trial step across a limiter or detector edge
* sent Newton's iterates past 1e9 V, where the model returns NaN, and
* ngspice starts each shorter retry from the last iterate, so the NaN stayed
* and the run stopped with "timestep too small" (doc/failures.md item 25).
.save v(xdut.xloop.refb) v(xdut.xloop.fb) v(xdut.vctl) v(xdut.vcop) v(xdut.vcon) v(xdut.xloop.xlf.z)
+     v(outp) v(outn) v(inpsrc) v(innsrc) v(xdut.ibn) v(xdut.vbp_flt) i(vvdd)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Run to 180 us at most, so that a lock at 150 us still shows its 30 us
* hold. From 60 us on, the run stops every 5 us and ends once C1 (node z,
* free of the pump's ripple on vctl) has moved by less than 1.5 mV over the
* last 35 us; lock_post.tcl then judges the lock by its own edge rule.
let check = 60u
while check < 180u
  stop when time = $&check
  let check = check + 5u
end
tran 5n 180u 0 2n
let check = 60u
while check < 180u
  let since = check - 35u
  meas tran lock_z_high max v(xdut.xloop.xlf.z) from = $&since to = $&check
  meas tran lock_z_low  min v(xdut.xloop.xlf.z) from = $&since to = $&check
  let swing = lock_z_high - lock_z_low
  echo "lock: C1 moved $&swing V from $&since to $&check s"
  if swing < 1.5m
    break
  end
  let check = check + 5u
  resume
end

let vco  = v(xdut.vcop) - v(xdut.vcon)
let vout = v(outp) - v(outn)
let vin  = v(inpsrc) - v(innsrc)
let isup = -i(vvdd)
wrdata lock.dat v(xdut.xloop.refb) v(xdut.xloop.fb) v(xdut.vctl) vco vout vin isup v(xdut.ibn) v(xdut.vbp_flt)
.endc
.end
