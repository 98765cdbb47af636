# ==========================================================================
# trim_profile.test  skew profile after the trim bench's release
# ==========================================================================
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_pick.tcl]

proc rounded {rows} {
    set result {}
    foreach row $rows {
        lassign $row from to skew period
        lappend result [list [format %.1f [expr {$from * 1e6}]] [format %.1f [expr {$to * 1e6}]] \
                            [format %.1f [expr {$skew * 1e9}]] \
                            [expr {$period eq "" ? "" : [format %.1f [expr {$period * 1e9}]]}]]
    }
    return $result
}

# ---- known answers
test profile-windows "worst skew and mean period in each window" -body {
    rounded [trim::skew_profile {1e-6 1.5e-6 2e-6 2.5e-6} {1.003e-6 1.496e-6 2.02e-6 2.52e-6} 1e-6 3e-6 1e-6]
} -result {{1.0 2.0 4.0 493.0} {2.0 3.0 20.0 500.0}}
test profile-lead-lag "a feedback edge early or late gives the same skew" -body {
    rounded [trim::skew_profile {1e-6 1.5e-6} {1.01e-6 1.49e-6} 1e-6 2e-6 1e-6]
} -result {{1.0 2.0 10.0 480.0}}
test profile-order "the worst skew wins in either order of the edges" -body {
    list [rounded [trim::skew_profile {1e-6 1.5e-6} {1.002e-6 1.53e-6} 1e-6 2e-6 1e-6]] \
         [rounded [trim::skew_profile {1e-6 1.5e-6} {1.03e-6 1.502e-6} 1e-6 2e-6 1e-6]]
} -result {{{1.0 2.0 30.0 528.0}} {{1.0 2.0 30.0 472.0}}}
test profile-slow-master "a master at 1 MHz reads a 1000 ns period" -body {
    rounded [trim::skew_profile {1e-6 1.5e-6 2e-6 2.5e-6} {1e-6 2e-6 3e-6} 1e-6 3e-6 2e-6]
} -result {{1.0 3.0 500.0 1000.0}}
test profile-one-edge "a window with one feedback edge has no period" -body {
    rounded [trim::skew_profile {1e-6} {1.2e-6} 1e-6 2e-6 1e-6]
} -result {{1.0 2.0 200.0 {}}}

# ---- inputs that cannot be judged
test profile-no-feedback "no feedback edges fail" -body {
    trim::skew_profile {1e-6 1.5e-6} {} 1e-6 2e-6 1e-6
} -returnCodes error -match glob -result "*no feedback edges*"
test profile-garbled "an edge that is not a number fails" -body {
    trim::skew_profile {1e-6 nan} {1e-6} 1e-6 2e-6 1e-6
} -returnCodes error -match glob -result "*not a time*"
test profile-empty-window "a window that ends before it starts fails" -body {
    trim::skew_profile {1e-6} {1e-6} 2e-6 1e-6 1e-6
} -returnCodes error -match glob -result "*no window*"

cleanupTests
