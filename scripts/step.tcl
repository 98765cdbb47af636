# ==========================================================================
# step.tcl  phase-step response of the locked loop
# ==========================================================================
# The phase error is read at every reference edge as the nearest feedback
# edge's time less the reference edge's. A reference delayed by the step
# lowers it by the step at once, and the loop brings it back. Normalised
# to the step, the error starts at 1 and falls through zero, and the depth
# of that undershoot is the overshoot of the feedback phase.
#
# The second-order loop used to read a margin from it is the charge-pump
# loop with its zero and C2 and the sampling lag left out,
#   L(s) = wn^2 (1 + 2 zeta s / wn) / s^2,
# whose error after a unit phase step is
#   e(t) = exp(-zeta wn t) (cos(wd t) - zeta / sqrt(1 - zeta^2) sin(wd t)),
# with wd = wn sqrt(1 - zeta^2), and whose margin is
#   PM = atan(2 zeta sqrt(2 zeta^2 + sqrt(4 zeta^4 + 1))).

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval step {
    variable pi 3.141592653589793
    variable least_damping 0.05
    variable most_damping  5.0
}

# --------------------------------------------------------------------------
# Second-order loop
# --------------------------------------------------------------------------

# Undershoot of e(t) below zero, as a fraction of the step. The first
# minimum is the deepest, and e'(t) = 0 there in closed form.
proc step::overshoot {damping} {
    if {![string is double -strict $damping] || $damping <= 0} {
        error "step: damping must be a positive number, not '$damping'"
    }
    if {$damping < 1.0} {
        set beta [expr {sqrt(1.0 - $damping ** 2)}]
        set angle [expr {atan2(2.0 * $damping * $beta, 2.0 * $damping ** 2 - 1.0)}]
        set x [expr {$angle / $beta}]
        set value [expr {exp(-$damping * $x) * (cos($beta * $x) - $damping / $beta * sin($beta * $x))}]
    } elseif {$damping == 1.0} {
        set value [expr {-exp(-2.0)}]
    } else {
        set gamma [expr {sqrt($damping ** 2 - 1.0)}]
        set ratio [expr {2.0 * $damping * $gamma / (2.0 * $damping ** 2 - 1.0)}]
        set x [expr {0.5 * log((1.0 + $ratio) / (1.0 - $ratio)) / $gamma}]
        set value [expr {exp(-$damping * $x) * (cosh($gamma * $x) - $damping / $gamma * sinh($gamma * $x))}]
    }
    return [expr {-$value}]
}

proc step::margin {damping} {
    variable pi
    set x [expr {2.0 * $damping ** 2 + sqrt(4.0 * $damping ** 4 + 1.0)}]
    return [expr {atan(2.0 * $damping * sqrt($x)) * 180.0 / $pi}]
}

# Damping with the given overshoot (a fraction), by bisection; the
# overshoot falls as the damping rises.
proc step::damping {overshoot} {
    variable least_damping
    variable most_damping
    if {![string is double -strict $overshoot]} {
        error "step: overshoot '$overshoot' is not a number"
    }
    set low $least_damping
    set high $most_damping
    if {$overshoot >= [step::overshoot $low] || $overshoot <= [step::overshoot $high]} {
        error "step: an overshoot of [format %.4g [expr {$overshoot * 100}]] % lies outside\
               the second-order loop's range for damping $low to $high"
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[step::overshoot $middle] > $overshoot} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Damping with the given margin in degrees, by bisection.
proc step::damping_of_margin {margin} {
    variable least_damping
    variable most_damping
    set low $least_damping
    set high $most_damping
    if {![string is double -strict $margin] ||
        $margin <= [step::margin $low] || $margin >= [step::margin $high]} {
        error "step: a margin of '$margin' deg lies outside the second-order loop's range"
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[step::margin $middle] < $margin} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# --------------------------------------------------------------------------
# Measured response
# --------------------------------------------------------------------------

# Pairs {time skew} at every reference edge, skew being the nearest
# feedback edge's time less the reference edge's.
proc step::skews {ref_edges feedback_edges} {
    if {[llength $ref_edges] < 2 || [llength $feedback_edges] < 2} {
        error "step: too few edges ([llength $ref_edges] reference, [llength $feedback_edges] feedback)"
    }
    set result [measure::edge_skews $ref_edges $feedback_edges]
    return $result
}

# One step's error, normalised to its size (s, negative for an advance),
# over span from step_time. The baseline is the mean skew over the window
# before the step. Returns a dict: times (from the step), errors,
# baseline and jitter (rms skew before the step).
proc step::normalised {skews step_time step_size window span} {
    if {![string is double -strict $step_size] || $step_size == 0} {
        error "step: the step must be a non-zero number, not '$step_size'"
    }
    set before {}
    set times {}
    set errors {}
    foreach pair $skews {
        lassign $pair time skew
        if {$time < $step_time && $time >= $step_time - $window} {
            lappend before $skew
        } elseif {$time >= $step_time && $time < $step_time + $span} {
            lappend times [expr {$time - $step_time}]
            lappend errors $skew
        }
    }
    if {[llength $before] < 4} {
        error "step: [llength $before] reference edges in the window before the step at\
               [format %.2f [expr {$step_time * 1e6}]] us"
    }
    if {[llength $times] < 8} {
        error "step: [llength $times] reference edges after the step at [format %.2f [expr {$step_time * 1e6}]] us"
    }
    if {[lindex $times end] < 2.0 * $window} {
        error "step: the record ends [format %.3g [expr {[lindex $times end] * 1e6}]] us after the step\
               at [format %.2f [expr {$step_time * 1e6}]] us"
    }

    set baseline [expr {[tcl::mathop::+ {*}$before] / [llength $before]}]
    set square 0.0
    foreach skew $before {
        set square [expr {$square + ($skew - $baseline) ** 2}]
    }
    set jitter [expr {sqrt($square / [llength $before])}]
    set normalised {}
    foreach skew $errors {
        lappend normalised [expr {($baseline - $skew) / $step_size}]
    }
    set first [lindex $normalised 0]
    if {$first < 0.8 || $first > 1.2} {
        error "step: the first edge after the step at [format %.2f [expr {$step_time * 1e6}]] us\
               moved by [format %.3g $first] of the step, not 1"
    }
    return [dict create times $times errors $normalised baseline $baseline jitter $jitter]
}

# Undershoot of one normalised error record. A three-edge mean finds it,
# and a parabola fitted over a third of its delay on either side reads its
# depth, so the jitter does not deepen it. The error must be back within
# a tenth of the step over the last window. Returns a dict: overshoot (a
# fraction of the step), peak_time, final (mean error over the last
# window) and first (error at the first edge).
proc step::reading {times errors window} {
    set deepest ""
    for {set i 1} {$i + 1 < [llength $errors]} {incr i} {
        set mean [expr {([lindex $errors [expr {$i - 1}]] + [lindex $errors $i] +
                         [lindex $errors [expr {$i + 1}]]) / 3.0}]
        if {$deepest eq "" || $mean < $deepest} {
            set deepest $mean
            set peak_time [lindex $times $i]
        }
    }
    lassign [step::vertex $times $errors $peak_time [expr {$peak_time / 3.0}]] vertex_time vertex
    if {$vertex ne ""} {
        set deepest $vertex
        set peak_time $vertex_time
    }

    set tail {}
    foreach time $times error $errors {
        if {$time >= [lindex $times end] - $window} {
            lappend tail $error
        }
    }
    set final [expr {[tcl::mathop::+ {*}$tail] / [llength $tail]}]
    if {abs($final) > 0.1} {
        error "step: the error ends at [format %.3g $final] of the step, not back at zero"
    }
    return [dict create overshoot [expr {max(0.0, -$deepest)}] peak_time $peak_time \
                final $final first [lindex $errors 0]]
}

# Response to a train of steps: step_times and step_sizes are lists, and
# each step is read over span from its own time. The normalised errors
# are averaged edge by edge, so the loop's own wander and any asymmetry
# between a delay and an advance cancel, and the average is read once.
# Every step is also read alone, for the spread. Returns the average's
# reading with baseline and jitter (of the first step), overshoots (one
# a step) and count.
proc step::response {skews step_times step_sizes window span} {
    if {[llength $step_times] == 0 || [llength $step_times] != [llength $step_sizes]} {
        error "step: [llength $step_times] step times against [llength $step_sizes] sizes"
    }
    set records {}
    foreach step_time $step_times step_size $step_sizes {
        lappend records [step::normalised $skews $step_time $step_size $window $span]
    }

    set count [tcl::mathfunc::min {*}[lmap record $records {llength [dict get $record times]}]]
    set times {}
    set errors {}
    for {set i 0} {$i < $count} {incr i} {
        set time_sum 0.0
        set error_sum 0.0
        foreach record $records {
            set time_sum [expr {$time_sum + [lindex [dict get $record times] $i]}]
            set error_sum [expr {$error_sum + [lindex [dict get $record errors] $i]}]
        }
        lappend times [expr {$time_sum / [llength $records]}]
        lappend errors [expr {$error_sum / [llength $records]}]
    }

    set result [step::reading $times $errors $window]
    set overshoots {}
    foreach record $records {
        set single [step::reading [lrange [dict get $record times] 0 [expr {$count - 1}]] \
                        [lrange [dict get $record errors] 0 [expr {$count - 1}]] $window]
        lappend overshoots [dict get $single overshoot]
    }
    set first [lindex $records 0]
    return [dict merge $result [dict create baseline [dict get $first baseline] \
                jitter [dict get $first jitter] overshoots $overshoots count [llength $records]]]
}

# Least-squares parabola through the points within half_width of centre.
# Returns {time value} of its lowest point, or two empty strings when it opens
# downwards, has fewer than five points or its vertex lies outside.
proc step::vertex {times values centre half_width} {
    set sums [lrepeat 7 0.0]
    set count 0
    foreach time $times value $values {
        set u [expr {($time - $centre) / $half_width}]
        if {abs($u) > 1.0} {
            continue
        }
        incr count
        for {set k 0} {$k <= 4} {incr k} {
            lset sums $k [expr {[lindex $sums $k] + $u ** $k}]
        }
        lset sums 5 [expr {[lindex $sums 5] + $value * $u}]
        lset sums 6 [expr {[lindex $sums 6] + $value * $u * $u}]
    }
    if {$count < 5} {
        return [list "" ""]
    }
    set value_sum 0.0
    foreach time $times value $values {
        if {abs(($time - $centre) / $half_width) <= 1.0} {
            set value_sum [expr {$value_sum + $value}]
        }
    }
    lassign $sums s0 s1 s2 s3 s4 t1 t2
    # normal equations of a + b u + c u^2, by Cramer's rule
    set determinant [expr {$s0 * ($s2 * $s4 - $s3 * $s3) - $s1 * ($s1 * $s4 - $s3 * $s2) + $s2 * ($s1 * $s3 - $s2 * $s2)}]
    if {$determinant == 0} {
        return [list "" ""]
    }
    set a [expr {($value_sum * ($s2 * $s4 - $s3 * $s3) - $s1 * ($t1 * $s4 - $s3 * $t2) + $s2 * ($t1 * $s3 - $s2 * $t2)) / $determinant}]
    set b [expr {($s0 * ($t1 * $s4 - $t2 * $s3) - $value_sum * ($s1 * $s4 - $s3 * $s2) + $s2 * ($s1 * $t2 - $t1 * $s2)) / $determinant}]
    set c [expr {($s0 * ($s2 * $t2 - $s3 * $t1) - $s1 * ($s1 * $t2 - $t1 * $s2) + $value_sum * ($s1 * $s3 - $s2 * $s2)) / $determinant}]
    if {$c <= 0} {
        return [list "" ""]
    }
    set u [expr {-$b / (2.0 * $c)}]
    if {abs($u) > 1.0} {
        return [list "" ""]
    }
    return [list [expr {$centre + $u * $half_width}] [expr {$a + $b * $u + $c * $u * $u}]]
}
