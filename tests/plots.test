# ==========================================================================
# plots.test  reading a sign-off run for the datasheet plots
# ==========================================================================
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc plots plots.tcl]

set scratch [makeDirectory plots_run]

proc write_file {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ---- trim bench log
# Codes 0 to 15 with centres falling 20 kHz a code from 2.16 MHz
proc trim_log {{skip -1} {extra ""}} {
    set text "trim: held master 2.0013 MHz at vctl 1.34865 V, moved to 1.34797 V\n"
    for {set code 0} {$code < 16} {incr code} {
        if {$code == $skip} {
            continue
        }
        append text [format "trim: code %d, edges -2.8 / -2.3 dB, centre %.4f MHz\n" $code [expr {2.16 - 0.02 * $code}]]
    }
    append text $extra "code = 8\nfc_mhz = 2.0000\n"
    return $text
}

test trim-known "every code's centre, in code order" -body {
    set centres [plots::trim_centres [write_file trim.log [trim_log]]]
    list [llength $centres] [lindex $centres 0] [lindex $centres 8] [lindex $centres 15]
} -result {16 {0 2.1600} {8 2.0000} {15 1.8600}}
test trim-missing-code "a sample without code 5 fails" -body {
    plots::trim_centres [write_file trim.log [trim_log 5]]
} -returnCodes error -match glob -result "*no centre for code 5*"
test trim-twice "a code given twice fails" -body {
    plots::trim_centres [write_file trim.log [trim_log -1 "trim: code 3, edges -1 / -4 dB, centre 2.1 MHz\n"]]
} -returnCodes error -match glob -result "*code 3 twice*"
test trim-beyond "a code beyond 15 fails" -body {
    plots::trim_centres [write_file trim.log [trim_log -1 "trim: code 16, edges -1 / -4 dB, centre 1.84 MHz\n"]]
} -returnCodes error -match glob -result "*code 16, beyond 15*"
test trim-garbled "a garbled code line fails" -body {
    plots::trim_centres [write_file trim.log [trim_log 7 "trim: code 7, edges -3.2 / -2.0 dB, centre nan MHz\n"]]
} -returnCodes error -match glob -result "*unreadable line*code 7*"
test trim-no-log "a sample without its log fails" -body {
    plots::trim_centres [file join $scratch absent.log]
} -returnCodes error -match glob -result "*no trim bench log*"

# ---- slave AC curve
# wrdata's two named columns, Hz and dB, 0.5 to 6 MHz
proc ac_curve {{first 5e5} {last 6e6} {garble ""}} {
    set text " frequency       gain           \n"
    set points 40
    for {set index 0} {$index < $points} {incr index} {
        set frequency [expr {$first * pow($last / $first, double($index) / ($points - 1))}]
        append text [format " %.8e %.8e \n" $frequency [expr {-20.0 + $index * 0.5}]]
    }
    return "$text$garble"
}

test response-known "Hz become MHz, dB stay" -body {
    write_file spec/lock/tt/slave_ac.dat [ac_curve]
    set curve [plots::response $scratch tt]
    list [llength $curve] [format %.3f [lindex $curve 0 0]] [format %.3f [lindex $curve end 0]] \
        [lindex $curve 0 1] [lindex $curve end 1]
} -result {40 0.500 6.000 -2.00000000e+01 -5.00000000e-01}
test response-missing "a run without the curve fails and names the corner" -body {
    plots::response $scratch ss_hot
} -returnCodes error -match glob -result "*no slave AC curve at ss_hot*"
test response-span "a sweep to 3 MHz fails" -body {
    write_file spec/lock/ff_cold/slave_ac.dat [ac_curve 5e5 3e6]
    plots::response $scratch ff_cold
} -returnCodes error -match glob -result "*not 0.5 to 6 MHz*"
test response-garbled "a garbled line fails" -body {
    write_file spec/lock/ss_cold/slave_ac.dat [ac_curve 5e5 6e6 " 6.1e6 nan\n"]
    plots::response $scratch ss_cold
} -returnCodes error -match glob -result "*is not a number*"
test response-unnamed "a curve without vector names fails" -body {
    write_file spec/lock/ss_cold/slave_ac.dat [join [lrange [split [ac_curve] \n] 1 end] \n]
    plots::response $scratch ss_cold
} -returnCodes error -match glob -result "*no column 'frequency'*"
test response-short "a curve of few points fails" -body {
    write_file spec/lock/ss_cold/slave_ac.dat " frequency gain\n 5e5 -30\n 6e6 -25\n"
    plots::response $scratch ss_cold
} -returnCodes error -match glob -result "*fewer than 20 rows*"
test response-falling "a frequency that does not rise fails" -body {
    write_file spec/lock/ss_cold/slave_ac.dat "[ac_curve] 1e6 -10\n"
    plots::response $scratch ss_cold
} -returnCodes error -match glob -result "*does not rise*"

# ---- lock time and the master's window
test lock-time "t_lock_us in seconds" -body {
    format %.4e [plots::lock_time [write_file post.log "vctl_v = 1.3301\nt_lock_us = 35.006\nscan_flag = 1\n"]]
} -result 3.5006e-05
test lock-none "a run without t_lock_us fails" -body {
    plots::lock_time [write_file post.log "vctl_v = 1.3301\nlock: no phase lock within the 80.0 us run, so no t_lock_us\n"]
} -returnCodes error -match glob -result "*did not lock*"

# Samples every 10 ns to 80 us, values in volts
set times {}
set values {}
for {set index 0} {$index <= 8000} {incr index} {
    lappend times [expr {$index * 10e-9}]
    lappend values [expr {0.2 * cos(2 * 3.14159265 * 2e6 * $index * 10e-9)}]
}
test wave-after-lock "the last 3 us after a lock at 35 us, in us and mV" -body {
    set rows [plots::wave $times $values 35e-6 3e-6]
    list [llength $rows] [format %.2f [lindex $rows 0 0]] [format %.2f [lindex $rows end 0]] \
        [format %.1f [lindex $rows 0 1]] [format %.1f [lindex $rows 25 1]]
} -result {301 77.00 80.00 200.0 -200.0}
test wave-before-lock "a window that begins before the lock fails" -body {
    plots::wave $times $values 78e-6 3e-6
} -returnCodes error -match glob -result "*before the lock*"

# ---- a group that fails leaves no PNG
test stale-png "an old trim plot is removed when the run holds no trim logs" -body {
    set stale [write_file png/trim_centre.png "old"]
    set code [catch {plots::trim_curves [file join $scratch empty_run] [file join $scratch png] $scratch} message]
    list $code [file exists $stale] [string match "*no trim bench log*" $message]
} -result {1 0 1}

cleanupTests
