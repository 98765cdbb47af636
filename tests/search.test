# ==========================================================================
# search.test  master frequency from limiter edges and swing
# ==========================================================================
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

# ---- waveforms sampled every 5 ns for 20 us
# The limiter is a steep tanh of the master's difference plus its own
# offset, as a comparator with 3.3 V rails would give.
proc master_record {frequency amplitude {noise 0.0} {offset 0.0}} {
    expr {srand(7)}
    set pi 3.141592653589793
    set times {}
    set limiter {}
    set master {}
    for {set n 0} {$n <= 4000} {incr n} {
        set time [expr {$n * 5e-9}]
        set value [expr {$amplitude * sin(2.0 * $pi * $frequency * $time) + $noise * (2.0 * rand() - 1.0)}]
        lappend times $time
        lappend master $value
        lappend limiter [expr {1.65 * (1.0 + tanh(($value - $offset) / 0.002))}]
    }
    return [list $times $limiter $master]
}

proc read_master {record {start 8e-6} {stop 20e-6}} {
    lassign $record times limiter master
    return [measure::master_frequency $times $limiter $master 1.65 $start $stop]
}

proc within {value expected share} {
    if {$value eq ""} {
        return "no frequency"
    }
    expr {abs($value / $expected - 1.0) <= $share}
}

# ---- known answers
test master-2meg "a clean 2 MHz master reads 2 MHz within 0.1 %" -body {
    within [read_master [master_record 2e6 0.2]] 2e6 0.001
} -result 1
test master-1meg "a 1 MHz master reads 1 MHz, not 2" -body {
    within [read_master [master_record 1e6 0.2]] 1e6 0.001
} -result 1
test master-offset "a limiter offset of 50 mV does not move the reading" -body {
    within [read_master [master_record 2e6 0.2 0.0 0.05]] 2e6 0.001
} -result 1
test master-dead "a dead master with noise edges reads no frequency" -body {
    lassign [master_record 2e6 0.0 0.004] times limiter master
    set edges [llength [measure::crossings $times $limiter 1.65 rise]]
    list [expr {$edges > 20}] [read_master [list $times $limiter $master]]
} -result {1 {}}
test master-small "a master of 60 mV peak reads no frequency" -body {
    read_master [master_record 2e6 0.06]
} -result {}
test master-late "a master that reaches its swing only late in the window reads no frequency" -body {
    lassign [master_record 2e6 0.2] times limiter master
    set grown {}
    foreach time $times value $master {
        lappend grown [expr {$time < 14e-6 ? $value * 0.1 : $value}]
    }
    read_master [list $times $limiter $grown]
} -result {}

# ---- inputs that cannot be judged
test master-missing "an empty record fails" -body {
    measure::master_frequency {} {} {} 1.65 8e-6 20e-6
} -returnCodes error -match glob -result "*no waveform*"
test master-short "a limiter column shorter than the times fails" -body {
    lassign [master_record 2e6 0.2] times limiter master
    measure::master_frequency $times [lrange $limiter 1 end] $master 1.65 8e-6 20e-6
} -returnCodes error -match glob -result "*differ in length*"
test master-garbled "a value that is not a number fails" -body {
    lassign [master_record 2e6 0.2] times limiter master
    measure::master_frequency $times [lreplace $limiter 100 100 nan] $master 1.65 8e-6 20e-6
} -returnCodes error -match glob -result "*not a number*"
test master-window "a window beyond the record fails" -body {
    read_master [master_record 2e6 0.2] 8e-6 30e-6
} -returnCodes error -match glob -result "*outside the record*"

# ---- next control voltage of the search
source [file join $root scripts spice.tcl]
source [file join $root scripts search.tcl]
test guess-dead-end "a dead master at the bottom does not hold the guess on one side" -body {
    # tt: 0.8 V dead, 1.65 V at 2.60 MHz, 2.5 V at 4.11 MHz, then 1.446 V at 2.2217 MHz
    set guess [search::next_guess {{0.8 0} {1.65 2.60e6} {2.5 4.11e6} {1.446 2.2217e6}}]
    expr {$guess > 1.30 && $guess < 1.36}
} -result 1
test guess-bracket "a first guess inside a plain bracket is the straight line" -body {
    search::next_guess {{1.0 1.0e6} {2.0 3.0e6}}
} -result 1.50000
test guess-both-orders "the points' order does not move the guess" -body {
    expr {[search::next_guess {{2.0 3.0e6} {1.0 1.0e6} {1.6 2.3e6}}] == [search::next_guess {{1.6 2.3e6} {1.0 1.0e6} {2.0 3.0e6}}]}
} -result 1
test guess-unbracketed "2 MHz above every point gives no guess" -body {
    search::next_guess {{1.0 1.0e6} {2.0 1.5e6}}
} -result {}

cleanupTests
