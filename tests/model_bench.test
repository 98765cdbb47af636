# ==========================================================================
# model_bench.test  block-figure measurements of the model bench
# ==========================================================================
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_bench.tcl]

proc near {value expected share} {
    expr {abs($value / $expected - 1.0) <= $share}
}

# ---- records
proc exponential {tau step size {stop 12e-6}} {
    set times {}
    set values {}
    for {set n 0} {$n * 10e-9 <= $stop} {incr n} {
        set time [expr {$n * 10e-9}]
        lappend times $time
        lappend values [expr {$time <= $step ? 2.0 : 2.0 + $size * (1.0 - exp(-($time - $step) / $tau))}]
    }
    return [list $times $values]
}

proc pulses {width period count} {
    set times {}
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set rise [expr {100e-9 + $n * $period}]
        foreach time [list [expr {$rise - 1e-9}] $rise [expr {$rise + 1e-9}] \
                          [expr {$rise + $width}] [expr {$rise + $width + 1e-9}]] \
            value {0.0 0.0 3.3 3.3 0.0} {
            lappend times $time
            lappend values $value
        }
    }
    return [list $times $values]
}

# mirror 40 uA/V, Gm 1.4 x the tail current, 5.8 pF: 2 MHz at 1.30139 V
proc linear_params {} {
    set vctl {}
    set ivco {}
    for {set n 0} {$n <= 66} {incr n} {
        lappend vctl [expr {$n * 0.05}]
        lappend ivco [expr {10e-6 + 40e-6 * $n * 0.05}]
    }
    set itail {}
    set gm {}
    for {set n 0} {$n <= 20} {incr n} {
        lappend itail [expr {5e-6 + $n * 10e-6}]
        lappend gm [expr {1.4 * (5e-6 + $n * 10e-6)}]
    }
    return [dict create vdd 3.3 mirror_vctl $vctl mirror_ivco $ivco ota_itail $itail ota_gm $gm c_master 5.8e-12]
}

set pi 3.141592653589793
set lock_vctl [expr {(2.0 * $pi * 2e6 * 5.8e-12 / 1.4 - 10e-6) / 40e-6}]
set lock_slope [expr {1.4 * 40e-6 / (2.0 * $pi * 5.8e-12)}]

# ---- table look-up
test interpolate-known "midway between points, on a bend of the table" -body {
    blocks::interpolate {0 1 2} {0 10 40} 1.5
} -result 25.0
test interpolate-ends "the table's own ends read back" -body {
    list [blocks::interpolate {0 1 2} {0 10 40} 0] [blocks::interpolate {0 1 2} {0 10 40} 2]
} -result {0.0 40.0}
test interpolate-outside "a point outside the table fails" -body {
    blocks::interpolate {0 1 2} {0 10 40} 2.1
} -returnCodes error -match glob -result "*outside the table*"
test interpolate-descending "abscissae that do not ascend fail" -body {
    blocks::interpolate {0 2 1} {0 10 40} 1.5
} -returnCodes error -match glob -result "*do not ascend*"
test interpolate-garbled "a garbled table value fails" -body {
    blocks::interpolate {0 1 2} {0 ten 40} 1.5
} -returnCodes error -match glob -result "*not a number*"
test interpolate-lengths "tables of unequal length fail" -body {
    blocks::interpolate {0 1 2} {0 10} 1.5
} -returnCodes error -match glob -result "*two or more*"

# ---- time constant
test tau-rise "a rising step of 1 us reads 1 us" -body {
    lassign [exponential 1e-6 0.2e-6 0.01] times values
    near [blocks::time_constant $times $values 0.2e-6] 1e-6 0.01
} -result 1
test tau-fall "a falling step of 2 us reads 2 us, not 1" -body {
    lassign [exponential 2e-6 0.2e-6 -0.01 20e-6] times values
    near [blocks::time_constant $times $values 0.2e-6] 2e-6 0.01
} -result 1
test tau-fast "a step of 20 ns reads 20 ns" -body {
    lassign [exponential 20e-9 0.2e-6 -0.01] times values
    near [blocks::time_constant $times $values 0.2e-6] 20e-9 0.05
} -result 1
test tau-flat "a record that does not move fails" -body {
    lassign [exponential 1e-6 0.2e-6 0.0] times values
    blocks::time_constant $times $values 0.2e-6
} -returnCodes error -match glob -result "*does not move*"
test tau-outside "a step after the record's end fails" -body {
    lassign [exponential 1e-6 0.2e-6 0.01] times values
    blocks::time_constant $times $values 20e-6
} -returnCodes error -match glob -result "*outside the record*"
test tau-garbled "a garbled sample fails" -body {
    blocks::time_constant {0 1e-6 2e-6} {2.0 nan 2.1} 0.5e-6
} -returnCodes error -match glob -result "*not a number*"

# ---- edge delay
test delay-known "edges 18 ns after each cause read 18 ns" -body {
    near [blocks::edge_delay {0 0.5e-6 1e-6} {18e-9 518e-9 1018e-9}] 18e-9 1e-9
} -result 1
test delay-latest "the latest cause before an edge counts, not the nearest one after it" -body {
    near [blocks::edge_delay {0 0.25e-6 0.5e-6 0.75e-6} {0.26e-6 0.76e-6}] 10e-9 1e-6
} -result 1
test delay-unordered "causes in any order give the same delay" -body {
    near [blocks::edge_delay {1e-6 0 0.5e-6} {18e-9 518e-9 1018e-9}] 18e-9 1e-9
} -result 1
test delay-orphan "an edge with no cause before it fails" -body {
    blocks::edge_delay {0.5e-6 1e-6} {18e-9 518e-9}
} -returnCodes error -match glob -result "*no cause*"
test delay-empty "no edges fail" -body {
    blocks::edge_delay {0 0.5e-6} {}
} -returnCodes error -match glob -result "*no delayed edges*"

# ---- pulse widths
test pulses-known "11.6 ns pulses read 11.6 ns" -body {
    lassign [pulses 11.6e-9 200e-9 3] times values
    set widths [blocks::pulse_widths $times $values 1.65 0 1e-6]
    list [llength $widths] [near [blocks::mean_of $widths] 11.6e-9 0.01]
} -result {3 1}
test pulses-cut "a pulse that the window's end cuts is left out" -body {
    lassign [pulses 11.6e-9 200e-9 3] times values
    llength [blocks::pulse_widths $times $values 1.65 0 505e-9]
} -result 2
test pulses-none "a window with no whole pulse fails" -body {
    lassign [pulses 11.6e-9 200e-9 3] times values
    blocks::pulse_widths $times $values 1.65 150e-9 250e-9
} -returnCodes error -match glob -result "*no whole pulse*"

# ---- prediction from block figures
test predict-known "a linear mirror and Gm put 2 MHz where the algebra does" -body {
    lassign [blocks::predicted_point [linear_params]] vctl slope
    list [expr {abs($vctl - $lock_vctl) < 1e-4}] [near $slope $lock_slope 0.001]
} -result {1 1}
test predict-capacitance "twice the capacitance needs twice the Gm" -body {
    set params [dict replace [linear_params] c_master 11.6e-12]
    set expected [expr {(2.0 * $pi * 2e6 * 11.6e-12 / 1.4 - 10e-6) / 40e-6}]
    lassign [blocks::predicted_point $params] vctl
    expr {abs($vctl - $expected) < 1e-4}
} -result 1
test predict-none "a master that cannot reach 2 MHz inside the range fails" -body {
    blocks::predicted_point [dict replace [linear_params] c_master 58e-12]
} -returnCodes error -match glob -result "*outside 0.5 V*"

# ---- next control voltage
test next-close "one point within 0.1 % is stepped along the slope and done" -body {
    lassign [blocks::next_vctl {{1.30 1.9990e6}} 1.5e6] vctl done
    list [expr {abs($vctl - (1.30 + 1000.0 / 1.5e6)) < 1e-9}] $done
} -result {1 1}
test next-far "one point 1 % off is stepped along the slope and not done" -body {
    lassign [blocks::next_vctl {{1.30 1.98e6}} 1.5e6] vctl done
    list [expr {abs($vctl - (1.30 + 20000.0 / 1.5e6)) < 1e-9}] $done
} -result {1 0}
test next-secant "two points give the secant's 2 MHz, whatever the slope given" -body {
    lassign [blocks::next_vctl {{1.30 1.98e6} {1.32 2.01e6}} 9e6] vctl done
    list [expr {abs($vctl - (1.30 + 0.02 * 2.0 / 3.0)) < 1e-9}] $done
} -result {1 1}
test next-order "the two points nearest 2 MHz are used in either order" -body {
    set first [lindex [blocks::next_vctl {{1.0 1.5e6} {1.30 1.98e6} {1.32 2.01e6}} 1.5e6] 0]
    set second [lindex [blocks::next_vctl {{1.32 2.01e6} {1.30 1.98e6} {1.0 1.5e6}} 1.5e6] 0]
    list [expr {abs($first - (1.30 + 0.02 * 2.0 / 3.0)) < 1e-9}] [expr {$first == $second}]
} -result {1 1}
test next-far-secant "a secant from points more than 1 % off is not done" -body {
    lindex [blocks::next_vctl {{1.20 1.90e6} {1.25 1.95e6}} 1.5e6] 1
} -result 0
test next-dead "a dead master is retried 0.2 V higher" -body {
    blocks::next_vctl {{1.1 {}}} 1.5e6
} -result {1.3 0}
test next-falling "a frequency that falls with vctl fails" -body {
    blocks::next_vctl {{1.30 2.01e6} {1.32 1.98e6}} 1.5e6
} -returnCodes error -match glob -result "*does not rise*"
test next-garbled "a garbled frequency fails" -body {
    blocks::next_vctl {{1.30 2.0x6}} 1.5e6
} -returnCodes error -match glob -result "*not a number*"
test next-slope "a slope that is not positive fails" -body {
    blocks::next_vctl {{1.30 1.98e6}} -1.5e6
} -returnCodes error -match glob -result "*not positive*"

# ---- model against transistors
test error-known "1.98 MHz against 2.00 MHz is 1 %" -body {
    near [blocks::fc_error 1.98 2.00] 1.0 1e-9
} -result 1
test error-sign "an error of either sign reads positive" -body {
    list [near [blocks::fc_error 2.02 2.00] 1.0 1e-9] [near [blocks::fc_error 1.96 2.00] 2.0 1e-9]
} -result {1 1}
test error-reference "the error is taken against the transistors, not the model" -body {
    near [blocks::fc_error 2.0 1.6] 25.0 1e-9
} -result 1
test error-zero "a transistors' centre of zero fails" -body {
    blocks::fc_error 2.0 0
} -returnCodes error -match glob -result "*not positive*"
test error-garbled "a missing centre fails" -body {
    blocks::fc_error 2.0 {}
} -returnCodes error -match glob -result "*not a number*"

# ---- trim steps
proc centres {steps} {
    set centre 2.2
    set result [list $centre]
    foreach step $steps {
        set centre [expr {$centre - $step}]
        lappend result $centre
    }
    return $result
}
test dnl-even "even steps have no nonlinearity" -body {
    expr {[blocks::trim_dnl [centres [lrepeat 15 0.025]]] < 1e-9}
} -result 1
test dnl-first "a step of 1.5 LSB first reads the worst" -body {
    set steps [concat 0.0375 [lrepeat 14 0.025]]
    set mean [expr {(0.0375 + 14 * 0.025) / 15.0}]
    near [blocks::trim_dnl [centres $steps]] [expr {0.0375 / $mean - 1.0}] 1e-9
} -result 1
test dnl-last "the same step last reads the same" -body {
    set steps [concat [lrepeat 14 0.025] 0.0375]
    set mean [expr {(0.0375 + 14 * 0.025) / 15.0}]
    near [blocks::trim_dnl [centres $steps]] [expr {0.0375 / $mean - 1.0}] 1e-9
} -result 1
test dnl-order "a short and a long step read the larger in either order" -body {
    set one [blocks::trim_dnl [centres [concat 0.0125 [lrepeat 13 0.025] 0.05]]]
    set two [blocks::trim_dnl [centres [concat 0.05 [lrepeat 13 0.025] 0.0125]]]
    set mean [expr {(0.0125 + 13 * 0.025 + 0.05) / 15.0}]
    list [near $one [expr {0.05 / $mean - 1.0}] 1e-9] [near $one $two 1e-9]
} -result {1 1}
test dnl-reversal "a step that rises reads more than a whole step" -body {
    expr {[blocks::trim_dnl [centres [concat 0.05 -0.01 [lrepeat 13 0.025]]]] > 1.0}
} -result 1
test dnl-count "fifteen centres fail" -body {
    blocks::trim_dnl [lrange [centres [lrepeat 15 0.025]] 0 end-1]
} -returnCodes error -match glob -result "*not 16*"
test dnl-rising "a centre that rises from code 0 to 15 fails" -body {
    blocks::trim_dnl [lreverse [centres [lrepeat 15 0.025]]]
} -returnCodes error -match glob -result "*does not fall*"
test dnl-garbled "a garbled centre fails" -body {
    blocks::trim_dnl [lreplace [centres [lrepeat 15 0.025]] 3 3 nan]
} -returnCodes error -match glob -result "*not a number*"

cleanupTests
