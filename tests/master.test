# ==========================================================================
# master.test  master frequency read from limiter edges
# ==========================================================================
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts master.tcl]
set pi 3.141592653589793

# Differential sine of the master and the limiter's square from its sign,
# 0 to vdd; the limiter may run at its own frequency (noise toggling it).
proc record {frequency amplitude {limiter_frequency ""} {stop 10e-6} {step 5e-9}} {
    if {$limiter_frequency eq ""} {set limiter_frequency $frequency}
    set times {}
    set limiter {}
    set differential {}
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + $step}]} {
        lappend times $time
        lappend differential [expr {$amplitude * sin(2 * $::pi * $frequency * $time)}]
        lappend limiter [expr {sin(2 * $::pi * $limiter_frequency * $time + 0.3) > 0 ? 3.3 : 0.0}]
    }
    return [list $times $limiter $differential]
}

proc read_master {frequency amplitude {limiter_frequency ""}} {
    lassign [record $frequency $amplitude $limiter_frequency] times limiter differential
    master::frequency $times $limiter $differential 1.65 2e-6 10e-6
}

# ---- known answers
test master-2mhz "a 2 MHz master at 200 mV reads 2 MHz and 200 mV" -body {
    lassign [read_master 2e6 0.2] frequency amplitude
    list [expr {abs($frequency / 2e6 - 1) < 1e-3}] [format %.1f [expr {$amplitude * 1e3}]]
} -result {1 200.0}
test master-1mhz "a 1 MHz master reads 1 MHz, not twice or half" -body {
    lassign [read_master 1e6 0.3] frequency
    expr {abs($frequency / 1e6 - 1) < 1e-3}
} -result 1
test master-limiter "the frequency is the limiter's, not the sine's" -body {
    lassign [read_master 2e6 0.2 2.2e6] frequency
    expr {abs($frequency / 2.2e6 - 1) < 1e-3}
} -result 1

# ---- dead master
test master-dead "noise toggling the limiter of a dead master reads no frequency" -body {
    lassign [read_master 4.66e6 0.0004] frequency amplitude
    list $frequency [format %.1f [expr {$amplitude * 1e3}]]
} -result {{} 0.4}
test master-below "99 mV is refused" -body {
    lindex [read_master 2e6 0.099] 0
} -result {}
test master-above "101 mV is accepted" -body {
    expr {abs([lindex [read_master 2e6 0.101] 0] / 2e6 - 1) < 1e-3}
} -result 1
test master-few-edges "a limiter stuck after two edges reads no frequency" -body {
    lassign [record 2e6 0.2] times limiter differential
    set stuck {}
    foreach time $times value $limiter {lappend stuck [expr {$time < 2.6e-6 ? $value : 3.3}]}
    lindex [master::frequency $times $stuck $differential 1.65 2e-6 10e-6] 0
} -result {}

# ---- input it cannot judge
test master-lengths "lists of unequal length fail" -body {
    lassign [record 2e6 0.2] times limiter differential
    master::frequency $times [lrange $limiter 1 end] $differential 1.65 2e-6 10e-6
} -returnCodes error -match glob -result *
test master-window "a window with no samples fails" -body {
    lassign [record 2e6 0.2] times limiter differential
    master::frequency $times $limiter $differential 1.65 20e-6 30e-6
} -returnCodes error -match glob -result "*no samples*"
test master-garbled "a garbled data file fails" -setup {
    set path [makeFile "time vd v(fb)\n0 0.1 0\n1e-9 abc 3.3\n" garbled.dat]
} -body {
    measure::read_table $path
} -cleanup {
    removeFile garbled.dat
} -returnCodes error -match glob -result "*not a number*"

cleanupTests
