# ==========================================================================
# step_bench.tcl  locked loop's response to a 10 ns reference step
# ==========================================================================
# The margin that the pll bench prints comes from a linear loop model.
# This bench checks it against the loop itself: the master's path (bias,
# mirror, vco, loop; the slave only loads vbp_flt) is held at this corner's
# 2 MHz point, released in lock, and its reference is then delayed by
# 10 ns. The phase error's overshoot gives a margin through the
# second-order loop of step.tcl, printed beside the model's own.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here spice.tcl]
source [file join $here search.tcl]
source [file join $here pll_loop.tcl]
source [file join $here step.tcl]

set vdd       [spice::environment SIGNOFF_VDD]
set directory [spice::environment SIGNOFF_DIR]
set started   [clock seconds]

# ---- transient timing
set align     9e-6
set release   10e-6
set step_at   28e-6
set stop      78e-6
set step_size 10e-9
set window    5e-6
set max_skew  10e-9

# ==========================================================================
# Linear model at the 2 MHz point
# ==========================================================================
lassign [search::lock_voltage $vdd] lock
if {$lock eq ""} {
    exit 1
}
puts "vctl_lock = [format %.4f $lock]"
if {[catch {pll::margin_at $vdd $lock} loop]} {
    puts $loop
    exit 1
}
set pm [dict get $loop margin]
puts "kvco = [format %.4f [expr {[dict get $loop kvco] / 1e6}]]"
puts "icp = [format %.4f [expr {[dict get $loop icp] * 1e6}]]"
puts "pm_deg = [format %.3f $pm]"
puts "fc_khz = [format %.3f [expr {[dict get $loop crossover] / 1e3}]]"

# ==========================================================================
# Master's path held, released in lock, then stepped
# ==========================================================================
set body [string map [list @LOCK@ $lock] {
xbias      ibp ibn vcm vdd 0  bias
xmirror    vctl vbp_vco vbp_flt vdd 0  mirror
cflt       vbp_flt 0 1p
xvco       vcop vcon vbp_vco vcm vdd 0  vco
xloop      ref vcop vcon vctl ibp ibn vdd 0  loop
vvdd       vdd 0 pwl(0 0 2u {vdd})
vref       refsrc 0 pulse(0 {vdd} 2u 5n 5n 245n 500n)
rref       refsrc ref 1k
cvcm       vcm 0 1p
* C1 is held with vctl, or it would start from the preset's voltage and
* pull vctl away at the release.
vhold      hold 0 dc @LOCK@
rhold      hold vctl 1m
rhold_z    hold xloop.xlf.z 1m
}]
append body [string map [list @ALIGN@ $align @RELEASE@ $release @STEP@ $step_at @STOP@ $stop \
                             @VDD@ $vdd @LEVEL@ [expr {$vdd / 2.0}] @SIZE@ $step_size] {
* seeded stand-in for the master's device noise, sized as in the lock bench
inoise_ap  0 xvco.ap dc 0 trrandom(2 50n 0 8.9n 0)
inoise_an  0 xvco.an dc 0 trrandom(2 50n 0 8.9n 0)
inoise_op  0 vcop    dc 0 trrandom(2 50n 0 8.9n 0)
inoise_on  0 vcon    dc 0 trrandom(2 50n 0 8.9n 0)
* Gear integration: with trap the tt run stopped at 50.8 us with "timestep
* too small" at ibp for one lock voltage and ran through for another.
.option method=gear
.save v(xloop.refb) v(xloop.fb) v(vctl) v(xloop.xlf.z)
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
stop when time = @ALIGN@
stop when time = @RELEASE@
* steps of 2 ns at most across the limiter and detector edges
tran 5n @STOP@ 0 2n

* Buffered reference onto the master's edges before the release. The
* reference buffer's own delay is taken off as well: left in, it was 5 ns
* of skew at ss_hot, still 1.6 ns when the step came 8 us later.
meas tran t_master when v(xloop.fb) = @LEVEL@ rise = last
meas tran t_buffered when v(xloop.refb) = @LEVEL@ rise = last
let t_source = 2u + 2.5n + 500n * floor((t_buffered - 2u) / 500n)
let t_reference = t_master + 1u - 2.5n - (t_buffered - t_source)
alter @vref[pulse] = [ 0 @VDD@ $&t_reference 5n 5n 245n 500n ]
resume
alter rhold = 1e12
alter rhold_z = 1e12

* The delay is changed 100 ns before a rising edge, where the old and the
* new waveforms are both low, so the reference makes no extra edge.
let t_step = t_reference + 500n * floor((@STEP@ - t_reference) / 500n) + 400n
let t_late = t_reference + @SIZE@
echo "step_time_s = $&t_step"
stop when time = $&t_step
resume
alter @vref[pulse] = [ 0 @VDD@ $&t_late 5n 5n 245n 500n ]
resume
wrdata step.dat v(xloop.refb) v(xloop.fb) v(vctl) v(xloop.xlf.z)
.endc
}]
set figures [spice::run step_tran "step: master's path stepped in lock" $body {vco loop}]
set step_time [spice::figure $figures step_time_s]

# ==========================================================================
# Phase error and margin
# ==========================================================================
set table [measure::read_table [file join $directory step.dat]]
set times [measure::column $table time]
set level [expr {$vdd / 2.0}]
set ref_edges [measure::crossings $times [measure::column $table v(xloop.refb)] $level rise]
set feedback_edges [measure::crossings $times [measure::column $table v(xloop.fb)] $level rise]
set skews [step::skews $ref_edges $feedback_edges]

# ---- lock before the step
foreach pair $skews {
    lassign $pair time skew
    if {$time >= $step_time - $window && $time < $step_time && abs($skew) >= $max_skew} {
        puts "step: no phase lock before the step, skew [format %.2f [expr {$skew * 1e9}]] ns at\
              [format %.2f [expr {$time * 1e6}]] us"
        exit 1
    }
}

if {[catch {step::response $skews $step_time $step_size $window} response]} {
    puts $response
    exit 1
}
set overshoot [dict get $response overshoot]
if {[catch {step::damping $overshoot} damping]} {
    puts $damping
    exit 1
}
set step_pm [step::margin $damping]
set expected [step::overshoot [step::damping_of_margin $pm]]
puts "step: baseline skew [format %.2f [expr {[dict get $response baseline] * 1e9}]] ns,\
      rms [format %.3f [expr {[dict get $response jitter] * 1e9}]] ns before the step"
puts "step: deepest error at [format %.2f [expr {[dict get $response peak_time] * 1e6}]] us,\
      [format %.3f [dict get $response final]] of the step left at the end"
puts "step: damping [format %.3f $damping]; the model's [format %.2f $pm] deg implies\
      [format %.2f [expr {$expected * 100}]] % overshoot"
puts "step_overshoot_pct = [format %.2f [expr {$overshoot * 100}]]"
puts "step_pm_deg = [format %.2f $step_pm]"
puts "step_pm_gap_deg = [format %.2f [expr {$step_pm - $pm}]]"
puts "step_peak_us = [format %.3f [expr {[dict get $response peak_time] * 1e6}]]"
puts "step_jitter_ns = [format %.4f [expr {[dict get $response jitter] * 1e9}]]"
puts "step: done in [expr {[clock seconds] - $started}] s"
