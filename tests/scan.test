# ==========================================================================
# scan.test  scan words and lock flag from a record
# ==========================================================================
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts scan.tcl]

# ---- synthetic tester record
# One read every 4 us: scan_en low for 1.65 us, a capture edge at 1.6 us,
# 14 shift edges 100 ns apart. scan_out changes 2 ns after each edge.
proc record {words {first 2e-6}} {
    set times {}
    set clock {}
    set enable {}
    set output {}
    set level 1.2
    set events {}
    set start $first
    foreach word $words {
        lappend events [list $start en 0]
        lappend events [list [expr {$start + 1.65e-6}] en $level]
        for {set edge 0} {$edge <= 14} {incr edge} {
            set rise [expr {$start + 1.6e-6 + $edge * 100e-9}]
            lappend events [list $rise clk $level] [list [expr {$rise + 50e-9}] clk 0]
            if {$edge < 14} {
                set bit [expr {($word >> (13 - $edge)) & 1}]
                lappend events [list [expr {$rise + 2e-9}] out [expr {$bit * $level}]]
            }
        }
        set start [expr {$start + 4e-6}]
    }
    set state [dict create clk 0 en $level out 0]
    lappend times 0.0
    lappend clock 0 ; lappend enable $level ; lappend output 0
    foreach event [lsort -real -index 0 $events] {
        lassign $event time name value
        # each change is a 1 ns ramp
        lappend times $time
        lappend clock [dict get $state clk] ; lappend enable [dict get $state en] ; lappend output [dict get $state out]
        dict set state $name $value
        lappend times [expr {$time + 1e-9}]
        lappend clock [dict get $state clk] ; lappend enable [dict get $state en] ; lappend output [dict get $state out]
    }
    lappend times [expr {$start + 1e-6}]
    lappend clock 0 ; lappend enable $level ; lappend output [dict get $state out]
    return [list $times $output $clock $enable]
}

proc decode {words} {
    lassign [record $words] times output clock enable
    set result {}
    foreach read [scan::words $times $output $clock $enable 0.6] {
        lappend result [format %04x [lindex $read 1]]
    }
    return $result
}

# ---- words
test words-known "two reads decode to their words, first bit out the window bit" -body {
    decode {0x1010 0x000f}
} -result {1010 000f}
test words-order "a word and its bit reverse decode apart" -body {
    decode {0x2001 0x0401}
} -result {2001 0401}
test words-fields "fields of a locked word at W = 16" -body {
    scan::fields 0x1010
} -result {window 0 flag 1 count 16}
test words-long "fields of a locked word at W = 1024" -body {
    scan::fields 0x3400
} -result {window 1 flag 1 count 1024}
test words-cut "a read cut off by the record's end is left out" -body {
    lassign [record {0x1010 0x1010}] times output clock enable
    set end [expr {[llength $times] - 12}]
    llength [scan::words [lrange $times 0 $end] [lrange $output 0 $end] [lrange $clock 0 $end] [lrange $enable 0 $end] 0.6]
} -result 1
test words-missing "a missing column fails" -body {
    lassign [record {0x1010}] times output clock enable
    scan::words $times {} $clock $enable 0.6
} -returnCodes error -match glob -result "*differ in length*"

# ---- flag time
test flag-last-run "the flag time is the first read of the last run with the flag set" -body {
    lassign [record {0x1010 0x000f 0x1010 0x1010}] times output clock enable
    format %.2f [expr {[scan::flag_time [scan::words $times $output $clock $enable 0.6]] * 1e6}]
} -result 11.60
test flag-clear "a last read with the flag clear fails" -body {
    lassign [record {0x1010 0x0010}] times output clock enable
    scan::flag_time [scan::words $times $output $clock $enable 0.6]
} -returnCodes error -match glob -result "*flag clear*"
test flag-none "no read fails" -body {
    scan::flag_time {}
} -returnCodes error -match glob -result "*no complete read*"

cleanupTests
