ometune lock: whole circuit from power-up, tone through the slave
* ==========================================================================
* lock.sp  whole circuit from power-up, lock and tone gain
* ==========================================================================
* ngspice's devices are silent in transient, so the balanced master would
* sit on its symmetric solution. Seeded trrandom currents stand in for its
* device noise: the noise bench prints the VCO node's noise current
* density (about 2.8 pA/rtHz), and a 10 ns piecewise-constant draw of
* sigma = density / sqrt(2 x 10 ns) = 20 nA has that density.

.include cells/vco.spice
.include cells/bpf.spice
.include cells/loop.spice
.include cells/ometune.spice

.param inoise = 20n
.param tstop  = 200u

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
inoise_ap  0 xdut.xvco.ap dc 0 trrandom(2 10n 0 {inoise} 0)
inoise_an  0 xdut.xvco.an dc 0 trrandom(2 10n 0 {inoise} 0)
inoise_op  0 xdut.vcop    dc 0 trrandom(2 10n 0 {inoise} 0)
inoise_on  0 xdut.vcon    dc 0 trrandom(2 10n 0 {inoise} 0)

* ---- hold on vctl for the AC of the slave, open during the transient
rhold      hold xdut.vctl 1e12
vhold      hold 0 dc 1.5

.option method=gear reltol=1e-4 maxord=2
.save v(xdut.xloop.refb) v(xdut.xloop.fb) v(xdut.vctl) v(xdut.vcop) v(xdut.vcon)
+     v(outp) v(outn) v(inpsrc) v(innsrc) v(xdut.ibn) v(vdd) i(vvdd)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 5n {tstop} 0 5n
let vco  = v(xdut.vcop) - v(xdut.vcon)
let vout = v(outp) - v(outn)
let vin  = v(inpsrc) - v(innsrc)
let isup = -i(vvdd)
wrdata lock.dat v(xdut.xloop.refb) v(xdut.xloop.fb) v(xdut.vctl) vco vout vin isup v(xdut.ibn)
meas tran vctl_hold avg v(xdut.vctl) from={tstop-20u} to={tstop}
meas tran ibn_tran  avg v(xdut.ibn)  from={tstop-20u} to={tstop}

* ---- slave at the held lock
alter vhold dc = vctl_hold
alter rhold = 1m
op
let ibn_op = v(xdut.ibn)
let op_error = abs(ibn_op / ibn_tran - 1)
echo "op_ibn_v = $&ibn_op"
echo "tran_ibn_v = $&ibn_tran"
if op_error > 0.02
  echo "lock: the operating point at the held lock differs from the transient; no AC figures"
else
  ac dec 200 0.5meg 6meg
  let gain = db((v(outp) - v(outn)) / (v(inpsrc) - v(innsrc)))
  meas ac peak_db max gain
  let edge_db = peak_db - 3
  meas ac f_low  when gain = edge_db cross = 1
  meas ac f_high when gain = edge_db cross = last
  meas ac g1m_db find gain at = 1meg
  let fc  = sqrt(f_low * f_high) / 1e6
  let bw  = (f_high - f_low) / 1e6
  let att = peak_db - g1m_db
  echo "fc_mhz = $&fc"
  echo "bw_mhz = $&bw"
  echo "att1m_db = $&att"
  echo "peak_db = $&peak_db"
end
.endc
.end
