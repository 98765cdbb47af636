# ==========================================================================
# startup.test  bias settling and its bound for a bias that never starts
# ==========================================================================
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts startup_post.tcl]

# ---- records sampled every 0.5 us for 160 us
# A bias quantity is 0 until it starts, then a step to its good value.
proc record_times {} {
    set times {}
    for {set n 0} {$n <= 320} {incr n} {
        lappend times [expr {$n * 0.5e-6}]
    }
    return $times
}

proc bias_wave {good start} {
    set values {}
    foreach time [record_times] {
        lappend values [expr {$time >= $start ? $good : 0.0}]
    }
    return $values
}

proc micro {seconds} {
    format %.2f [expr {$seconds * 1e6}]
}

# ---- settling of one ramp
test ramp-before "a bias inside its band from the 90 % point reads 0" -body {
    lassign [startup::ramp_settle [record_times] [list [bias_wave 10e-6 2e-6]] 10e-6 4.5e-6] settle settled
    list [micro $settle] $settled
} -result {0.00 1}
test ramp-after "a bias that starts 12 us after the 90 % point reads 12 us" -body {
    lassign [startup::ramp_settle [record_times] [list [bias_wave 10e-6 16.5e-6]] 10e-6 4.5e-6] settle settled
    list [micro $settle] $settled
} -result {12.00 1}
test ramp-worst "the later of two quantities counts, in either order" -body {
    set early [bias_wave 10e-6 9.5e-6]
    set late [bias_wave 1.2 16.5e-6]
    lassign [startup::ramp_settle [record_times] [list $early $late] {10e-6 1.2} 4.5e-6] first
    lassign [startup::ramp_settle [record_times] [list $late $early] {1.2 10e-6} 4.5e-6] second
    list [micro $first] [micro $second]
} -result {12.00 12.00}
test ramp-never "a bias that never starts gives the record after the 90 % point" -body {
    lassign [startup::ramp_settle [record_times] [list [bias_wave 10e-6 1.0]] 10e-6 90e-6] settle settled
    list [micro $settle] $settled
} -result {70.00 0}
test ramp-one-dead "one dead quantity is enough, in either order" -body {
    set running [bias_wave 10e-6 2e-6]
    set dead [bias_wave 1.2 1.0]
    lassign [startup::ramp_settle [record_times] [list $running $dead] {10e-6 1.2} 4.5e-6] first
    lassign [startup::ramp_settle [record_times] [list $dead $running] {1.2 10e-6} 4.5e-6] second
    list [micro $first] [micro $second]
} -result {155.50 155.50}
test ramp-low "a bias that ends 10 % low has not settled" -body {
    lassign [startup::ramp_settle [record_times] [list [bias_wave 9e-6 2e-6]] 10e-6 4.5e-6] settle settled
    list [micro $settle] $settled
} -result {155.50 0}

# ---- garbled input
test ramp-zero-good "a good value of zero fails" -body {
    startup::ramp_settle [record_times] [list [bias_wave 10e-6 2e-6]] 0.0 4.5e-6
} -returnCodes error -match glob -result "*no good value*"
test ramp-garbled-end "a record that ends in a non-number fails" -body {
    startup::ramp_settle [record_times] [list [lreplace [bias_wave 10e-6 2e-6] end end nan]] 10e-6 4.5e-6
} -returnCodes error -match glob -result "*not a number*"
test ramp-counts "columns and good values of unequal count fail" -body {
    startup::ramp_settle [record_times] [list [bias_wave 10e-6 2e-6]] {10e-6 1.2} 4.5e-6
} -returnCodes error -match glob -result "*good values*"
test ramp-no-record "a 90 % point at the record's end fails" -body {
    startup::ramp_settle [record_times] [list [bias_wave 10e-6 2e-6]] 10e-6 160e-6
} -returnCodes error -match glob -result "*no record*"

# ---- the whole post on written records
# Steady copy, then the fast and slow ramps of a 3.3 V supply, each with
# ibn, ibp and vcm starting at the given times.
proc write_run {directory steady fast_start slow_start} {
    set channel [open [file join $directory startup_op.dat] w]
    puts $channel "in_good ip_good vcm_good"
    puts $channel $steady
    close $channel
    set channel [open [file join $directory startup.dat] w]
    puts $channel "time v(vddfast) v(vddslow) in_fast ip_fast v(vcmfast) in_slow ip_slow v(vcmslow)"
    foreach time [record_times] {
        set row [list $time [expr {min(3.3, 3.3 * $time / 5e-6)}] [expr {min(3.3, 3.3 * $time / 100e-6)}]]
        foreach start [list $fast_start $slow_start] {
            foreach good {10e-6 10e-6 1.2} {
                lappend row [expr {$time >= $start ? $good : 0.0}]
            }
        }
        puts $channel [join $row " "]
    }
    close $channel
}

proc run_post {directory} {
    global root
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $directory
    set ::env(SIGNOFF_VDD) 3.3
    set code [catch {exec [info nameofexecutable] [file join $root scripts startup_post.tcl] 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return [list $code [lindex [regexp -inline {t_bias_us = (\S+)} $output] 1]]
}

test post-running "a bias that starts 3 us after the fast ramp's 90 % point reads 3 us" -setup {
    set directory [makeDirectory startup_running]
    write_run $directory {10e-6 10e-6 1.2} 7.5e-6 50e-6
} -body {
    run_post $directory
} -cleanup {
    removeDirectory startup_running
} -result {0 3.000}
test post-dead-ramp "a slow ramp that never starts prints the 70 us after its 90 % point" -setup {
    set directory [makeDirectory startup_dead_ramp]
    write_run $directory {10e-6 10e-6 1.2} 2e-6 1.0
} -body {
    run_post $directory
} -cleanup {
    removeDirectory startup_dead_ramp
} -result {0 70.000}
test post-dead-steady "a dead steady copy prints the fast ramp's 155.5 us, failing the row" -setup {
    set directory [makeDirectory startup_dead_steady]
    write_run $directory {1e-12 1e-12 0.0} 2e-6 50e-6
} -body {
    run_post $directory
} -cleanup {
    removeDirectory startup_dead_steady
} -result {0 155.500}
test post-missing "a missing record fails with no figure" -setup {
    set directory [makeDirectory startup_missing]
    write_run $directory {10e-6 10e-6 1.2} 2e-6 50e-6
    file delete [file join $directory startup.dat]
} -body {
    run_post $directory
} -cleanup {
    removeDirectory startup_missing
} -result {1 {}}
test post-garbled "a garbled steady copy fails with no figure" -setup {
    set directory [makeDirectory startup_garbled]
    write_run $directory {10e-6 abc 1.2} 2e-6 50e-6
} -body {
    run_post $directory
} -cleanup {
    removeDirectory startup_garbled
} -result {1 {}}

cleanupTests
