# ==========================================================================
# lock.test  held operating point and measuring window of the lock bench
# ==========================================================================
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lock_post.tcl]

# ---- held operating point, vdd - vbp_flt
test bias-equal "an equal bias passes" -body {
    measure::bias_matches 3.3 2.1500 2.1500
} -result 1
test bias-1mv "a 1 mV shift of vbp_flt passes, either way" -body {
    list [measure::bias_matches 3.3 2.1510 2.1500] [measure::bias_matches 3.3 2.1500 2.1510]
} -result {1 1}
test bias-5mv "a 5 mV shift of vbp_flt fails, either way" -body {
    list [measure::bias_matches 3.3 2.1550 2.1500] [measure::bias_matches 3.3 2.1500 2.1550]
} -result {0 0}
test bias-2mv "the limit lies between 1 and 2 mV" -body {
    list [measure::bias_matches 3.6 2.4514 2.4500] [measure::bias_matches 3.6 2.4520 2.4500]
} -result {1 0}
test bias-garbled "a garbled voltage fails" -body {
    measure::bias_matches 3.3 nan 2.15
} -returnCodes error -match glob -result "*not a voltage*"
test bias-missing "an empty voltage fails" -body {
    measure::bias_matches 3.3 "" 2.15
} -returnCodes error -match glob -result "*not a voltage*"
test bias-above-vdd "vbp_flt above vdd fails" -body {
    measure::bias_matches 3.0 3.1 2.15
} -returnCodes error -match glob -result "*above vdd*"

# ---- measuring window
test window-inside "the last 20 us of a run locked 30 us before its end" -body {
    lassign [lock::locked_window 80e-6 110e-6] start stop
    list [format %.1f [expr {$start * 1e6}]] [format %.1f [expr {$stop * 1e6}]]
} -result {90.0 110.0}
test window-before-lock "a window that starts before the lock fails" -body {
    lock::locked_window 95e-6 110e-6
} -returnCodes error -match glob -result "*before the lock*"


# ---- lock figure, only from a lock
# A record of square edges every 500 ns from 5 us to the end, the feedback
# edges lagging by one skew before a switch time and by another after it.
proc lock_record {stop skew_before skew_after switch vctl} {
    set table [dict create time {} v(xdut.xloop.refb) {} v(xdut.xloop.fb) {} v(xdut.vctl) {}]
    for {set edge 5e-6} {$edge < $stop - 1e-6} {set edge [expr {$edge + 500e-9}]} {
        set skew [expr {$edge < $switch ? $skew_before : $skew_after}]
        set points [lsort -real -index 0 [list \
                [list [expr {$edge - 1e-9}] 0.0 0.0] \
                [list [expr {$edge + 1e-9}] 3.3 -] \
                [list [expr {$edge + $skew - 1e-9}] - 0.0] \
                [list [expr {$edge + $skew + 1e-9}] - 3.3] \
                [list [expr {$edge + 240e-9}] 3.3 3.3] \
                [list [expr {$edge + 260e-9}] 0.0 0.0]]]
        set refb 0.0
        set fb 0.0
        foreach point $points {
            lassign $point time ref_level fb_level
            if {$ref_level ne "-"} {set refb $ref_level}
            if {$fb_level ne "-"} {set fb $fb_level}
            dict lappend table time $time
            dict lappend table v(xdut.xloop.refb) $refb
            dict lappend table v(xdut.xloop.fb) $fb
            dict lappend table v(xdut.vctl) $vctl
        }
    }
    dict lappend table time $stop
    dict lappend table v(xdut.xloop.refb) 0.0
    dict lappend table v(xdut.xloop.fb) 0.0
    dict lappend table v(xdut.vctl) $vctl
    return $table
}

# What lock::lock_time prints on such a record
proc capture_lock {stop skew_before skew_after switch vctl} {
    set table [lock_record $stop $skew_before $skew_after $switch $vctl]
    set ::lock_printed ""
    rename ::puts ::puts_original
    proc ::puts {args} {
        append ::lock_printed [lindex $args end] \n
    }
    set code [catch {lock::lock_time $table 3.3} result]
    rename ::puts {}
    rename ::puts_original ::puts
    if {$code} {
        error $result
    }
    return $::lock_printed
}

test lock-none-60us "a record that ends at 60 us with no lock prints no t_lock_us" -body {
    set printed [capture_lock 60e-6 50e-9 50e-9 0 1.3]
    list [regexp {t_lock_us =} $printed] [regexp {no phase lock within the 60.0 us run} $printed]
} -result {0 1}
test lock-short-hold "a lock held for less than 30 us prints no t_lock_us" -body {
    regexp {t_lock_us =} [capture_lock 60e-6 50e-9 2e-9 40e-6 1.3]
} -result 0
test lock-held "a lock from 20 us to a 60 us end prints t_lock_us at its first good edge" -body {
    regexp -inline {t_lock_us = \S+} [capture_lock 60e-6 50e-9 2e-9 19.9e-6 1.3]
} -result {{t_lock_us = 20.000}}
test lock-lead "feedback leading by 50 ns is no lock either" -body {
    regexp {t_lock_us =} [capture_lock 60e-6 -50e-9 -50e-9 0 1.3]
} -result 0
test lock-window "a lock with vctl below the window prints no t_lock_us" -body {
    regexp {t_lock_us =} [capture_lock 60e-6 50e-9 2e-9 20e-6 0.7]
} -result 0
test lock-missing-column "a record without the feedback column fails" -body {
    set table [lock_record 60e-6 2e-9 2e-9 0 1.3]
    dict unset table v(xdut.xloop.fb)
    lock::lock_time $table 3.3
} -returnCodes error -match glob -result "*no column 'v(xdut.xloop.fb)'*"

cleanupTests
