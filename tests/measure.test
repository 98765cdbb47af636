# ==========================================================================
# measure.test  waveform measurements on signals with known answers
# ==========================================================================
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set pi 3.141592653589793

proc sine {frequency amplitude offset stop step {phase 0.0}} {
    set times {}
    set values {}
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + $step}]} {
        lappend times $time
        lappend values [expr {$offset + $amplitude * sin(2 * $::pi * $frequency * $time + $phase)}]
    }
    return [list $times $values]
}

proc square_edges {period delay count} {
    set edges {}
    for {set i 0} {$i < $count} {incr i} {
        lappend edges [expr {$delay + $i * $period}]
    }
    return $edges
}

# ---- crossings
test crossings-rise "rising crossings of a sine sit at its zero phase" -body {
    lassign [sine 1e6 1.0 0.0 3.2e-6 1e-9 -0.1] times values
    set edges [measure::crossings $times $values 0.0 rise]
    format %.3e [lindex $edges 1]
} -result [format %.3e [expr {1e-6 + 0.1 / (2 * $pi * 1e6)}]]
test crossings-fall "falling crossings are half a period after the rising ones" -body {
    lassign [sine 1e6 1.0 0.0 3.2e-6 1e-9] times values
    set rise [lindex [measure::crossings $times $values 0.0 rise] 0]
    set fall [lindex [measure::crossings $times $values 0.0 fall] 1]
    format %.2e [expr {$fall - $rise}]
} -result 5.00e-07

# ---- lock
proc control {stop value} {
    list [list 0.0 $stop] [list $value $value]
}
test lock-known "lock at the first edge after the skew falls under 10 ns" -body {
    set ref [square_edges 500e-9 0.0 200]
    set feedback {}
    foreach edge $ref {
        lappend feedback [expr {$edge < 39.9e-6 ? $edge + 50e-9 : $edge + 2e-9}]
    }
    lassign [control 100e-6 1.5] ct cv
    format %.2e [measure::lock_time $ref $feedback $ct $cv 10e-9 0.8 2.5 30e-6]
} -result 4.00e-05
test lock-slipping "a loop that slips a cycle every 125 us never locks" -body {
    # the feedback runs at 1.992 MHz: every period is within 0.5 % of 500 ns
    set ref [square_edges 500e-9 0.0 600]
    set feedback [square_edges [expr {1.0 / 1.992e6}] 0.0 600]
    lassign [control 300e-6 2.6] ct cv
    measure::lock_time $ref $feedback $ct $cv 10e-9 0.8 2.5 30e-6
} -returnCodes error -match glob -result "*no phase lock*"
test lock-window "lock with the control voltage at a rail is no lock" -body {
    set ref [square_edges 500e-9 0.0 200]
    lassign [control 100e-6 2.7] ct cv
    measure::lock_time $ref $ref $ct $cv 10e-9 0.8 2.5 30e-6
} -returnCodes error -match glob -result "*leaves its window*"
test lock-short "a lock held for under 30 us fails" -body {
    set ref [square_edges 500e-9 0.0 200]
    set feedback {}
    foreach edge $ref {
        lappend feedback [expr {$edge < 79.9e-6 ? $edge + 50e-9 : $edge}]
    }
    lassign [control 100e-6 1.5] ct cv
    measure::lock_time $ref $feedback $ct $cv 10e-9 0.8 2.5 30e-6
} -returnCodes error -match glob -result "*less than*"
test lock-sign "a feedback edge early by 50 ns is as unlocked as a late one" -body {
    set ref [square_edges 500e-9 0.0 200]
    set feedback {}
    foreach edge $ref {
        lappend feedback [expr {$edge < 29.9e-6 ? $edge - 50e-9 : $edge + 1e-9}]
    }
    lassign [control 100e-6 1.5] ct cv
    format %.2e [measure::lock_time $ref $feedback $ct $cv 10e-9 0.8 2.5 30e-6]
} -result 3.00e-05

# ---- tones
test tone-amplitude "a 50 mV tone at 2 MHz reads 50 mV beside a 1 MHz one" -body {
    set times {}
    set values {}
    for {set n 0} {$n <= 20000} {incr n} {
        set time [expr {$n * 1e-9}]
        lappend times $time
        lappend values [expr {1.2 + 0.05 * sin(2 * $pi * 2e6 * $time) + 0.1 * sin(2 * $pi * 1e6 * $time)}]
    }
    format %.4f [measure::tone_amplitude $times $values 2e6 2e-6 18e-6]
} -result 0.0500
test tone-window "a window outside the record fails" -body {
    lassign [sine 2e6 1.0 0.0 4e-6 1e-9] times values
    measure::tone_amplitude $times $values 2e6 2e-6 6e-6
} -returnCodes error -match glob -result "*outside the record*"
test peak-amplitude "half the peak-to-peak of a 0.2 V sine" -body {
    lassign [sine 2e6 0.2 1.2 4e-6 1e-9] times values
    format %.3f [measure::peak_amplitude $times $values 1e-6 4e-6]
} -result 0.200
test mean-ramp "mean of a ramp from 0 to 2 is 1" -body {
    format %.3f [measure::mean {0 1 2} {0 1 2} 0 2]
} -result 1.000

# ---- settling
test settle-before "a bias already settled at the 90 % point reads 0" -body {
    set times {0 1e-6 2e-6 10e-6 20e-6}
    set values {0 5e-6 10e-6 10e-6 10e-6}
    measure::settle_time $times $values 10e-6 0.05 5e-6
} -result 0.0
test settle-after "a bias that settles 12 us after the 90 % point reads 12 us" -body {
    set times {0 5e-6 17e-6 17.001e-6 40e-6}
    set values {0 2e-6 9e-6 10e-6 10e-6}
    format %.3e [measure::settle_time $times $values 10e-6 0.05 5e-6]
} -result 1.200e-05
test settle-never "a bias that ends at leakage fails against its good value" -body {
    set times {0 5e-6 20e-6 40e-6}
    set values {0 1e-9 1e-9 1e-9}
    measure::settle_time $times $values 10e-6 0.05 5e-6
} -returnCodes error -match glob -result "*outside*"
test worst-order "the worse of two ramps, given in either order" -body {
    list [measure::worst {3.0 12.0}] [measure::worst {12.0 3.0}]
} -result {{12.0 1} {12.0 0}}
test worst-garbled "a figure that is not a number fails" -body {
    measure::worst {3.0 x}
} -returnCodes error -match glob -result "*not a number*"

# ---- tables
test table-read "a wrdata table reads by column name" -body {
    set path [makeFile "time v(a)\n0 1\n1e-9 2\n" table_ok.txt]
    set table [measure::read_table $path]
    measure::column $table v(a)
} -result {1 2}
test table-garbled "an unparsed line fails" -body {
    set path [makeFile "time v(a)\n0 1\n1e-9 oops\n" table_bad.txt]
    measure::read_table $path
} -returnCodes error -match glob -result "*not a number*"
test table-missing "a missing file fails" -body {
    measure::read_table /nonexistent/table.txt
} -returnCodes error -match glob -result "*no data file*"
test table-column "a missing column fails" -body {
    set path [makeFile "time v(a)\n0 1\n1e-9 2\n" table_ok2.txt]
    measure::column [measure::read_table $path] v(b)
} -returnCodes error -match glob -result "*no column*"

cleanupTests
