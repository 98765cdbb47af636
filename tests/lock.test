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

cleanupTests
