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
# Read this way, the real loop's margin comes out about 5 deg above the
# pll bench's figure, so a check reads the linear model's own step
# response through the same formula and compares the two readings.

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] loop_margin.tcl]

namespace eval step {
    variable pi            3.141592653589793
    variable period        500e-9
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
# Linear model's own response
# --------------------------------------------------------------------------

# The pll bench's open loop, L(f) = Icp Kvco Z(f) / (j 2 pi f) exp(-j pi f
# / fref), gives the phase error after a unit step as
#   e(t) = 2/pi * integral over w of Re[1 / (j w (1 + L))] cos(w t),
# taken here over the filter's AC points, each interval cut into eight in
# log f with Z interpolated, and Re[] linear in w across each piece, which
# integrates against cos(w t) in closed form. Returns e at the times.
proc step::model_response {frequencies real_parts imaginary_parts icp kvco fref times} {
    variable pi
    set count [llength $frequencies]
    if {$count < 2 || [llength $real_parts] != $count || [llength $imaginary_parts] != $count} {
        error "step: impedance lists are missing or of unequal length"
    }
    set omegas {}
    set values {}
    for {set i 0} {$i + 1 < $count} {incr i} {
        set pieces [expr {$i + 2 == $count ? 9 : 8}]
        for {set k 0} {$k < $pieces} {incr k} {
            set u [expr {$k / 8.0}]
            set f0 [lindex $frequencies $i]
            set f1 [lindex $frequencies [expr {$i + 1}]]
            set frequency [expr {exp(log($f0) + $u * (log($f1) - log($f0)))}]
            set z_real [expr {[lindex $real_parts $i] + $u * ([lindex $real_parts [expr {$i + 1}]] - [lindex $real_parts $i])}]
            set z_imaginary [expr {[lindex $imaginary_parts $i] +
                                   $u * ([lindex $imaginary_parts [expr {$i + 1}]] - [lindex $imaginary_parts $i])}]
            lassign [loop::gain $frequency $z_real $z_imaginary $icp $kvco $fref] l_real l_imaginary
            # Re[1 / (j w (1 + L))] = Im[1 / (1 + L)] / w
            set omega [expr {2.0 * $pi * $frequency}]
            set denominator [expr {(1.0 + $l_real) ** 2 + $l_imaginary ** 2}]
            lappend omegas $omega
            lappend values [expr {-$l_imaginary / $denominator / $omega}]
        }
    }
    set result {}
    foreach time $times {
        if {![string is double -strict $time] || $time <= 0} {
            error "step: the model's response is read at positive times, not '$time'"
        }
        set sum 0.0
        for {set i 0} {$i + 1 < [llength $omegas]} {incr i} {
            set w0 [lindex $omegas $i]
            set w1 [lindex $omegas [expr {$i + 1}]]
            set v0 [lindex $values $i]
            set v1 [lindex $values [expr {$i + 1}]]
            set slope [expr {($v1 - $v0) / ($w1 - $w0)}]
            set sum [expr {$sum + ($v1 * sin($w1 * $time) - $v0 * sin($w0 * $time)) / $time +
                           $slope * (cos($w1 * $time) - cos($w0 * $time)) / ($time * $time)}]
        }
        lappend result [expr {2.0 / $pi * $sum}]
    }
    return $result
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

# Response to a single step, recovered from a train of them. The skew at
# every reference edge from the window before the first step to the end
# is fitted, by least squares, as a baseline, a linear drift and the sum
# of every step's own response, each scaled by its size, with the
# response sampled once a reference period over span and zero beyond it.
# The steps come closer than the slow tail of the loop's zero takes to
# die away, so each one starts on its predecessor's tail, and this
# separates them. Returns a dict: times and errors (the normalised
# response, one a period), baseline, drift (s/s) and residual (rms, s).
proc step::deconvolve {skews step_times step_sizes window span} {
    variable period
    set scale [expr {abs([lindex $step_sizes 0])}]
    set first_time [lindex $step_times 0]
    set width [expr {int(round($span / $period))}]
    set unknowns [expr {$width + 2}]

    # ---- rows of the fit
    set rows {}
    set offsets {}
    foreach pair $skews {
        lassign $pair time skew
        if {$time < $first_time - $window} {
            continue
        }
        set row [list 0 1.0 1 [expr {($time - $first_time) / $span}]]
        foreach step_time $step_times step_size $step_sizes {
            if {$time < $step_time} {
                continue
            }
            set index [expr {int(floor(($time - $step_time) / $period))}]
            if {$index < $width} {
                lappend row [expr {$index + 2}] [expr {-$step_size / $scale}]
                if {$step_time == $first_time} {
                    lappend offsets [expr {$time - $step_time - $index * $period}]
                }
            }
        }
        lappend rows [list $row [expr {$skew / $scale}]]
    }
    if {[llength $rows] < $unknowns + 8} {
        error "step: [llength $rows] reference edges for a response of $width periods"
    }

    # ---- normal equations
    set normal [lrepeat $unknowns [lrepeat $unknowns 0.0]]
    set right [lrepeat $unknowns 0.0]
    foreach entry $rows {
        lassign $entry row value
        foreach {i a} $row {
            lset right $i [expr {[lindex $right $i] + $a * $value}]
            foreach {j b} $row {
                lset normal $i $j [expr {[lindex $normal $i $j] + $a * $b}]
            }
        }
    }
    set solution [step::solve $normal $right]

    # ---- fitted response and residual
    set square 0.0
    foreach entry $rows {
        lassign $entry row value
        set fitted 0.0
        foreach {i a} $row {
            set fitted [expr {$fitted + $a * [lindex $solution $i]}]
        }
        set square [expr {$square + ($value - $fitted) ** 2}]
    }
    set offset [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
    set times {}
    for {set j 0} {$j < $width} {incr j} {
        lappend times [expr {$offset + $j * $period}]
    }
    return [dict create times $times errors [lrange $solution 2 end] \
                baseline [expr {[lindex $solution 0] * $scale}] \
                drift [expr {[lindex $solution 1] * $scale / $span}] \
                residual [expr {sqrt($square / [llength $rows]) * $scale}]]
}

# Gaussian elimination with partial pivoting; a singular matrix fails.
proc step::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "step: the steps do not separate the response (singular fit)"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        set head [lindex $matrix $column]
        set lead [lindex $head $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $lead}]
            if {$factor == 0} {
                continue
            }
            set line [lindex $matrix $row]
            for {set k $column} {$k < $size} {incr k} {
                lset line $k [expr {[lindex $line $k] - $factor * [lindex $head $k]}]
            }
            lset matrix $row $line
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Response to a train of steps, given as lists of times and sizes span
# apart. Each step is checked alone over span from its own time, then the
# single step's response is recovered over twice span and read. A fit
# that leaves more than a tenth of the step unexplained fails. Returns
# the reading with baseline, drift, residual, jitter (rms skew before the
# first step), count, and the recovered times and errors.
proc step::response {skews step_times step_sizes window span} {
    if {[llength $step_times] == 0 || [llength $step_times] != [llength $step_sizes]} {
        error "step: [llength $step_times] step times against [llength $step_sizes] sizes"
    }
    set records {}
    foreach step_time $step_times step_size $step_sizes {
        lappend records [step::normalised $skews $step_time $step_size $window $span]
    }
    set fit [step::deconvolve $skews $step_times $step_sizes $window [expr {2.0 * $span}]]
    if {[dict get $fit residual] > 0.1 * abs([lindex $step_sizes 0])} {
        error "step: the fit leaves [format %.3g [expr {[dict get $fit residual] * 1e9}]] ns rms, more than\
               a tenth of the step"
    }
    set result [step::reading [dict get $fit times] [dict get $fit errors] $window]
    return [dict merge $result $fit [dict create jitter [dict get [lindex $records 0] jitter] count [llength $records]]]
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
