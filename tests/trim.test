# ==========================================================================
# trim.test  edge-balance trim picker
# ==========================================================================
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_pick.tcl]

proc read_case {name} {
    set channel [open [file join $::root tests cases trim_$name.txt] r]
    set rows {}
    set reference ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^# reference_db (\S+)} $line -> value]} {
            set reference $value
        } elseif {![string match "#*" $line] && [string trim $line] ne ""} {
            lappend rows $line
        }
    }
    close $channel
    return [list $rows $reference]
}

proc pick_case {name} {
    lassign [read_case $name] rows reference
    return [trim::pick $rows $reference]
}

# centre 2.4 codes high needs more capacitance, 2.4 codes low needs less
test trim-high "centre high picks the code 2.4 above mid, rounded" -body {
    pick_case high_2p4
} -result 10
test trim-low "centre low picks the code 2.4 below mid, rounded" -body {
    pick_case low_2p4
} -result 6
test trim-tilt "a 0.05 dB tilt does not move the pick" -body {
    pick_case tilt
} -result 10
test trim-ripple "0.01 dB ripple does not move the pick" -body {
    pick_case ripple
} -result 6
test trim-order "rows in reverse order give the same pick" -body {
    lassign [read_case high_2p4] rows reference
    trim::pick [lreverse $rows] $reference
} -result 10
test trim-missing "a missing tone fails" -body {
    pick_case missing
} -returnCodes error -match glob -result "*tone missing*"
test trim-garbled "a reading that is not a number fails" -body {
    pick_case garbled
} -returnCodes error -match glob -result "*not a number*"
test trim-outside "a centre beyond the trim range fails" -body {
    pick_case outside
} -returnCodes error -match glob -result "*do not balance*"
test trim-short "a table without every code fails" -body {
    lassign [read_case high_2p4] rows reference
    trim::pick [lrange $rows 0 14] $reference
} -returnCodes error -match glob -result "*no reading for code 15*"

cleanupTests
