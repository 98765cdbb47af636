# ==========================================================================
# step.test  phase-step response and its second-order margin
# ==========================================================================
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts step.tcl]

# ---- synthetic locked loop
# Reference edges every 500 ns, moved by each size at its step time; the
# feedback follows the sum of the second-order loop's step responses with
# a fixed offset, and an optional deterministic jitter of the given rms.
proc error_response {damping x} {
    if {$damping < 1.0} {
        set beta [expr {sqrt(1.0 - $damping ** 2)}]
        return [expr {exp(-$damping * $x) * (cos($beta * $x) - $damping / $beta * sin($beta * $x))}]
    }
    return [expr {(1.0 - $x) * exp(-$x)}]
}

proc record {damping natural step_times sizes stop {jitter 0.0}} {
    set pi 3.141592653589793
    set ref {}
    set feedback {}
    set seed 12345
    for {set edge 1e-6} {$edge < $stop} {set edge [expr {$edge + 500e-9}]} {
        set noise 0.0
        if {$jitter > 0} {
            set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
            set noise [expr {$jitter * sqrt(12.0) * ($seed / 2147483648.0 - 0.5)}]
        }
        set delay 0.0
        set follow 0.0
        foreach step_time $step_times size $sizes {
            if {$edge >= $step_time} {
                set x [expr {2 * $pi * $natural * ($edge - $step_time)}]
                set delay [expr {$delay + $size}]
                set follow [expr {$follow + $size * (1.0 - [error_response $damping $x])}]
            }
        }
        lappend ref [expr {$edge + $delay}]
        lappend feedback [expr {$edge + 3e-9 + $follow + $noise}]
    }
    return [list $ref $feedback]
}

# Five steps 30 us apart, the first at 20.4 us, in the bench's pattern;
# assumed are the sizes that the reading is told.
set train_times {20.4e-6 50.4e-6 80.4e-6 110.4e-6 140.4e-6}
set train_sizes {10e-9 10e-9 -10e-9 -10e-9 10e-9}

proc measured {damping sizes assumed {jitter 0.0}} {
    global train_times
    lassign [record $damping 30e3 $train_times $sizes 171e-6 $jitter] ref feedback
    return [step::response [step::skews $ref $feedback] $train_times $assumed 5e-6 30e-6]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---- second-order loop in closed form
test step-critical "critical damping: overshoot exp(-2), margin atan(2 sqrt(2 + sqrt 5))" -body {
    list [near [step::overshoot 1.0] [expr {exp(-2.0)}] 1e-12] \
        [near [step::margin 1.0] [expr {atan(2 * sqrt(2 + sqrt(5))) * 180 / 3.141592653589793}] 1e-9] \
        [near [step::margin 0.5] [expr {atan(sqrt((1 + sqrt(5)) / 2)) * 180 / 3.141592653589793}] 1e-9]
} -result {1 1 1}

test step-underdamped "damping 0.6 undershoots by 24.88 %, found by scanning e(t)" -body {
    set deepest 0.0
    for {set i 0} {$i < 100000} {incr i} {
        set value [error_response 0.6 [expr {$i * 1e-4}]]
        if {$value < $deepest} {set deepest $value}
    }
    list [near [step::overshoot 0.6] [expr {-$deepest}] 1e-6] [near [step::overshoot 0.6] 0.24884 1e-4]
} -result {1 1}

test step-inverse "overshoot and margin invert back to the damping" -body {
    set result {}
    foreach damping {0.35 0.6 1.4} {
        lappend result [near [step::damping [step::overshoot $damping]] $damping 1e-6] \
            [near [step::damping_of_margin [step::margin $damping]] $damping 1e-6]
    }
    set result
} -result {1 1 1 1 1 1}

test step-order "a larger overshoot is a smaller damping and margin, in both orders" -body {
    set low [step::damping 0.20]
    set high [step::damping 0.30]
    list [expr {$high < $low}] [expr {[step::margin $high] < [step::margin $low]}] \
        [expr {[step::damping 0.30] < [step::damping 0.20]}]
} -result {1 1 1}

test step-range "no overshoot, or a garbled one, has no damping" -body {
    list [catch {step::damping 0.0}] [catch {step::damping 1.5}] [catch {step::damping abc}] \
        [catch {step::overshoot 0}] [catch {step::damping_of_margin 95}]
} -result {1 1 1 1 1}

# ---- linear model's response
# Z = R + 1 / (j w C) with Icp Kvco R = 2 zeta wn and Icp Kvco / C = wn^2
# makes the model's loop exactly the second-order loop.
proc second_order_filter {damping natural icp kvco} {
    set pi 3.141592653589793
    set wn [expr {2 * $pi * $natural}]
    set resistance [expr {2 * $damping * $wn / ($icp * $kvco)}]
    set capacitance [expr {$icp * $kvco / $wn ** 2}]
    set frequencies {}
    set real_parts {}
    set imaginary_parts {}
    for {set k 0} {$k <= 200} {incr k} {
        set frequency [expr {1e3 * 10 ** ($k / 50.0)}]
        lappend frequencies $frequency
        lappend real_parts $resistance
        lappend imaginary_parts [expr {-1.0 / (2 * $pi * $frequency * $capacitance)}]
    }
    return [list $frequencies $real_parts $imaginary_parts]
}

set grid {}
for {set j 0} {$j < 120} {incr j} {
    lappend grid [expr {100e-9 + $j * 500e-9}]
}

test step-model "the model of a second-order loop gives its e(t) and reads back 59.2 deg" -body {
    set pi 3.141592653589793
    lassign [second_order_filter 0.6 30e3 2.5e-6 2e6] frequencies real_parts imaginary_parts
    set model [step::model_response $frequencies $real_parts $imaginary_parts 2.5e-6 2e6 1e18 $grid]
    set worst 0.0
    foreach time $grid value $model {
        set worst [expr {max($worst, abs($value - [error_response 0.6 [expr {2 * $pi * 30e3 * $time}]]))}]
    }
    set reading [step::reading $grid $model 5e-6]
    list [expr {$worst < 1e-3}] [near [step::margin [step::damping [dict get $reading overshoot]]] 59.19 0.5]
} -result {1 1}

test step-model-lag "the pump's sampling lag at 2 MHz deepens the undershoot" -body {
    lassign [second_order_filter 0.6 30e3 2.5e-6 2e6] frequencies real_parts imaginary_parts
    set plain [step::model_response $frequencies $real_parts $imaginary_parts 2.5e-6 2e6 1e18 $grid]
    set lagged [step::model_response $frequencies $real_parts $imaginary_parts 2.5e-6 2e6 2e6 $grid]
    set difference [expr {[dict get [step::reading $grid $lagged 5e-6] overshoot] -
                          [dict get [step::reading $grid $plain 5e-6] overshoot]}]
    expr {$difference > 0.01 && $difference < 0.1}
} -result 1

test step-model-garbled "unequal impedance lists or a time at zero fail" -body {
    lassign [second_order_filter 0.6 30e3 2.5e-6 2e6] frequencies real_parts imaginary_parts
    list [catch {step::model_response $frequencies [lrange $real_parts 1 end] $imaginary_parts 2.5e-6 2e6 2e6 $grid}] \
        [catch {step::model_response $frequencies $real_parts $imaginary_parts 2.5e-6 2e6 2e6 {0 1e-6}}] \
        [catch {step::model_response {} {} {} 2.5e-6 2e6 2e6 $grid}]
} -result {1 1 1}

# ---- measured response
test step-delay "five 10 ns steps of a damping 0.6 loop read 24.9 % and 59.2 deg" -body {
    set response [measured 0.6 $train_sizes $train_sizes]
    set overshoot [dict get $response overshoot]
    set margin [step::margin [step::damping $overshoot]]
    list [near $overshoot 0.2488 0.003] [near $margin 59.19 0.5] [dict get $response count] \
        [near [dict get $response baseline] 3e-9 0.01e-9] [near [dict get $response peak_time] 12.3e-6 0.5e-6]
} -result {1 1 5 1 1}

test step-recovered "the recovered response follows e(t) at every edge within 0.002" -body {
    set pi 3.141592653589793
    lassign [record 0.6 30e3 $train_times $train_sizes 171e-6] ref feedback
    set fit [step::deconvolve [step::skews $ref $feedback] $train_times $train_sizes 5e-6 60e-6]
    set worst 0.0
    set j 0
    foreach error [dict get $fit errors] {
        set expected [error_response 0.6 [expr {2 * $pi * 30e3 * (100e-9 + $j * 500e-9)}]]
        set worst [expr {max($worst, abs($error - $expected))}]
        incr j
    }
    list [expr {$worst < 0.002}] [llength [dict get $fit times]] [expr {[dict get $fit residual] < 0.01e-9}]
} -result {1 120 1}

test step-pattern "plain alternation and the bench's pattern read the same" -body {
    set plain {10e-9 -10e-9 10e-9 -10e-9 10e-9}
    set alternating [dict get [measured 1.0 $plain $plain] overshoot]
    set patterned [dict get [measured 1.0 $train_sizes $train_sizes] overshoot]
    list [near $alternating 0.1353 0.003] [near $patterned 0.1353 0.003]
} -result {1 1}

test step-advance "a train that starts with an advance reads the same overshoot" -body {
    set sizes {-10e-9 -10e-9 10e-9 10e-9 -10e-9}
    set response [measured 0.6 $sizes $sizes]
    near [dict get $response overshoot] 0.2488 0.003
} -result 1

test step-damped "a damping 1.0 loop reads 13.5 % and 76.3 deg, not the 0.6 loop's figures" -body {
    set response [measured 1.0 $train_sizes $train_sizes]
    set overshoot [dict get $response overshoot]
    list [near $overshoot 0.1353 0.003] [near [step::margin [step::damping $overshoot]] 76.35 0.5]
} -result {1 1}

test step-jitter "0.5 ns rms of jitter moves the margin by under 1 deg" -body {
    set response [measured 0.6 $train_sizes $train_sizes 0.5e-9]
    set margin [step::margin [step::damping [dict get $response overshoot]]]
    list [near $margin 59.19 1.0] [near [dict get $response jitter] 0.5e-9 0.15e-9]
} -result {1 1}

test step-single "one step alone is read when its record runs twice the span" -body {
    lassign [record 0.6 30e3 {20.4e-6} {10e-9} 82e-6] ref feedback
    set response [step::response [step::skews $ref $feedback] {20.4e-6} {10e-9} 5e-6 30e-6]
    list [near [dict get $response overshoot] 0.2488 0.003] [dict get $response count]
} -result {1 1}

test step-drift "a skew drifting 1 ns every 10 us is taken out" -body {
    lassign [record 0.6 30e3 $train_times $train_sizes 171e-6] ref feedback
    set drifting {}
    foreach edge $feedback {
        lappend drifting [expr {$edge + 1e-9 * $edge / 10e-6}]
    }
    set response [step::response [step::skews $ref $drifting] $train_times $train_sizes 5e-6 30e-6]
    list [near [dict get $response overshoot] 0.2488 0.003] [near [dict get $response drift] 1e-4 1e-7]
} -result {1 1}

test step-size "a train taken as twice its size fails" -body {
    catch {measured 0.6 $train_sizes {20e-9 20e-9 -20e-9 -20e-9 20e-9}} message
    set message
} -match glob -result {*first edge after the step at 20.40 us moved by 0.4* of the step*}

test step-sign "a step taken with the wrong sign fails" -body {
    catch {measured 0.6 $train_sizes {10e-9 10e-9 10e-9 -10e-9 10e-9}} message
    set message
} -match glob -result {*first edge after the step at 80.40 us moved by -0.9* of the step*}

test step-sizes "step times and sizes that do not pair fail" -body {
    lassign [record 0.6 30e3 $train_times $train_sizes 171e-6] ref feedback
    list [catch {step::response [step::skews $ref $feedback] $train_times {10e-9 10e-9} 5e-6 30e-6}] \
        [catch {step::response [step::skews $ref $feedback] {} {} 5e-6 30e-6}]
} -result {1 1}

test step-unsettled "a loop that never follows the steps fails" -body {
    lassign [record 0.6 30e3 $train_times $train_sizes 171e-6] ref feedback
    set stuck {}
    for {set i 0} {$i < [llength $ref]} {incr i} {
        lappend stuck [expr {1e-6 + $i * 500e-9 + 3e-9}]
    }
    catch {step::response [step::skews $ref $stuck] $train_times $train_sizes 5e-6 30e-6} message
    set message
} -match regexp -result {not back at zero|more than a tenth of the step}

test step-short "a record that ends soon after the last step fails" -body {
    lassign [record 0.6 30e3 $train_times $train_sizes 146e-6] ref feedback
    catch {step::response [step::skews $ref $feedback] $train_times $train_sizes 5e-6 30e-6} message
    set message
} -match glob -result {*record ends*after the step at 140.40 us*}

test step-missing "no edges, none before the step, or a zero step fail" -body {
    lassign [record 0.6 30e3 $train_times $train_sizes 171e-6] ref feedback
    list [catch {step::skews {} $feedback}] \
        [catch {step::response [lrange [step::skews $ref $feedback] 39 end] $train_times $train_sizes 5e-6 30e-6}] \
        [catch {step::response [step::skews $ref $feedback] {20.4e-6} {0} 5e-6 30e-6}] \
        [catch {step::response [step::skews $ref $feedback] {20.4e-6} {abc} 5e-6 30e-6}]
} -result {1 1 1 1}

test step-vertex "a parabola's lowest point is found from its samples" -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 40} {incr i} {
        lappend times [expr {$i * 0.5e-6}]
        lappend values [expr {2.0 * (($i * 0.5e-6 - 7.3e-6) / 1e-6) ** 2 - 0.25}]
    }
    lassign [step::vertex $times $values 8e-6 3e-6] time value
    list [near $time 7.3e-6 1e-12] [near $value -0.25 1e-9] [step::vertex $times $values 8e-6 0.6e-6]
} -result {1 1 {{} {}}}

test step-skews "skews pair each reference edge with the nearest feedback edge, signed" -body {
    set result {}
    foreach pair [step::skews {1e-6 1.5e-6 2e-6} {0.998e-6 1.504e-6 2.001e-6 2.5e-6}] expected {-2e-9 4e-9 1e-9} {
        lappend result [near [lindex $pair 1] $expected 1e-15]
    }
    set result
} -result {1 1 1}

cleanupTests
