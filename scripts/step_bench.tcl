# ==========================================================================
# step_bench.tcl  locked loop's response to a 10 ns reference step
# ==========================================================================
# The margin that the pll bench prints comes from a linear loop model.
# This bench checks it against the loop itself: the master's path (bias,
# mirror, vco, loop; the slave only loads vbp_flt) is held at this corner's
# 2 MHz point and released in lock. Once the loop has finished pulling in
# the held point's small frequency error, its reference is moved by 10 ns
# five times, 30 us apart. The single step's phase error is recovered from
# the train, and its overshoot is read as a margin through the
# second-order loop of step.tcl. The linear model's own step response,
# from the same pump current, VCO gain and filter impedance, is read the
# same way, so the two margins differ only where the model and the loop
# do. The model's own margin is printed as well.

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
set fade      1e-6
set settle    30e-6
set spacing   30e-6
set step_size 10e-9
set signs     {1 1 -1 -1 1}
set window    5e-6
set max_skew  10e-9
set stop      [expr {$release + $settle + [llength $signs] * $spacing + 1e-6}]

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
xloop      ref vcop vcon vctl ibp ibn clk_ref clk_vco vddd vdd 0  loop
vvddd      vddd 0 {vddd}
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
append body [string map [list @RELEASE@ $release @FADED@ [expr {$release + $fade}]] {
* Seeded stand-in for the master's device noise, sized as in the lock bench.
* It is faded out after the release: it only has to break the master's
* symmetric solution, and left on it wanders the phase by more than a
* tenth of the 10 ns step.
vnoise_ap  noise_ap 0 dc 0 trrandom(2 50n 0 1 0)
vnoise_an  noise_an 0 dc 0 trrandom(2 50n 0 1 0)
vnoise_op  noise_op 0 dc 0 trrandom(2 50n 0 1 0)
vnoise_on  noise_on 0 dc 0 trrandom(2 50n 0 1 0)
vfade      fade 0 pwl(0 1 @RELEASE@ 1 @FADED@ 0)
binoise_ap 0 xvco.ap i = 8.9n * v(noise_ap) * v(fade)
binoise_an 0 xvco.an i = 8.9n * v(noise_an) * v(fade)
binoise_op 0 vcop    i = 8.9n * v(noise_op) * v(fade)
binoise_on 0 vcon    i = 8.9n * v(noise_on) * v(fade)
}]
append body [string map [list @ALIGN@ $align @RELEASE@ $release @STOP@ $stop @VDD@ $vdd \
                             @LEVEL@ [expr {$vdd / 2.0}] @FIRST@ [expr {$release + $settle}]] {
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
let t_first = t_reference + 500n * floor((@FIRST@ - t_reference) / 500n) + 400n
}]
set delay 0.0
set k 0
foreach sign $signs {
    set delay [expr {$delay + $sign * $step_size}]
    append body [string map [list @K@ $k @SPACING@ [expr {$k * $spacing}] @DELAY@ $delay @VDD@ $vdd] {
let t_step@K@ = t_first + @SPACING@
let t_delayed = t_reference + @DELAY@
echo "step_time_@K@_s = $&t_step@K@"
stop when time = $&t_step@K@
resume
alter @vref[pulse] = [ 0 @VDD@ $&t_delayed 5n 5n 245n 500n ]
}]
    incr k
}
append body {resume
wrdata step.dat v(xloop.refb) v(xloop.fb) v(vctl) v(xloop.xlf.z)
.endc
}
set figures [spice::run step_tran "step: master's path stepped in lock" $body {vco loop}]
set step_times {}
set step_sizes {}
set k 0
foreach sign $signs {
    lappend step_times [spice::figure $figures step_time_${k}_s]
    lappend step_sizes [expr {$sign * $step_size}]
    incr k
}

# ==========================================================================
# Phase error and margin
# ==========================================================================
set table [measure::read_table [file join $directory step.dat]]
set times [measure::column $table time]
set level [expr {$vdd / 2.0}]
set ref_edges [measure::crossings $times [measure::column $table v(xloop.refb)] $level rise]
set feedback_edges [measure::crossings $times [measure::column $table v(xloop.fb)] $level rise]
set skews [step::skews $ref_edges $feedback_edges]

# ---- lock before every step
foreach pair $skews {
    lassign $pair time skew
    foreach step_time $step_times {
        if {$time >= $step_time - $window && $time < $step_time && abs($skew) >= $max_skew} {
            puts "step: no phase lock before the step at [format %.2f [expr {$step_time * 1e6}]] us,\
                  skew [format %.2f [expr {$skew * 1e9}]] ns at [format %.2f [expr {$time * 1e6}]] us"
            exit 1
        }
    }
}

# ---- single step recovered from the train
if {[catch {step::response $skews $step_times $step_sizes $window $spacing} response]} {
    puts $response
    exit 1
}
set overshoot [dict get $response overshoot]
if {[catch {step::margin [step::damping $overshoot]} step_pm]} {
    puts $step_pm
    exit 1
}

# ---- the linear model's own response, read the same way
set model [step::model_response [dict get $loop frequencies] [dict get $loop z_re] [dict get $loop z_im] \
               [dict get $loop icp] [dict get $loop kvco] 2.0e6 [dict get $response times]]
if {[catch {step::reading [dict get $response times] $model $window} model_reading]} {
    puts $model_reading
    exit 1
}
set model_overshoot [dict get $model_reading overshoot]
if {[catch {step::margin [step::damping $model_overshoot]} model_pm]} {
    puts $model_pm
    exit 1
}

set second_order [step::overshoot [step::damping_of_margin $pm]]
puts "step: baseline skew [format %.2f [expr {[dict get $response baseline] * 1e9}]] ns,\
      rms [format %.3f [expr {[dict get $response jitter] * 1e9}]] ns before the first step,\
      fit residual [format %.3f [expr {[dict get $response residual] * 1e9}]] ns rms"
puts "step: deepest error at [format %.2f [expr {[dict get $response peak_time] * 1e6}]] us,\
      the model's at [format %.2f [expr {[dict get $model_reading peak_time] * 1e6}]] us;\
      [format %.3f [dict get $response final]] of the step left at the end"
puts "step: a second-order loop with the model's [format %.2f $pm] deg would overshoot\
      [format %.2f [expr {$second_order * 100}]] %"
puts "step_overshoot_pct = [format %.2f [expr {$overshoot * 100}]]"
puts "step_model_overshoot_pct = [format %.2f [expr {$model_overshoot * 100}]]"
puts "step_pm_deg = [format %.2f $step_pm]"
puts "step_model_pm_deg = [format %.2f $model_pm]"
puts "step_pm_gap_deg = [format %.2f [expr {$step_pm - $model_pm}]]"
puts "step_peak_us = [format %.3f [expr {[dict get $response peak_time] * 1e6}]]"
puts "step_jitter_ns = [format %.4f [expr {[dict get $response jitter] * 1e9}]]"
puts "step_residual_ns = [format %.4f [expr {[dict get $response residual] * 1e9}]]"
puts "step: done in [expr {[clock seconds] - $started}] s"
