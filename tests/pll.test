# ==========================================================================
# pll.test  window coverage and the search's bracket, master stubbed
# ==========================================================================
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts pll_bench.tcl]

# ---- stand-in for the master runs
# A linear master, dead below 0.9 V: 3 MHz/V, so 2 MHz at 1.56667 V. The
# mirror fault's master at ss_hot is dead at 0.8 V and 1.5 V and reaches
# 1.1735 MHz at 2.2 V.
proc linear_master {voltage} {
    expr {$voltage < 0.9 ? "" : 3e6 * ($voltage - 0.9)}
}
proc faulty_master {voltage} {
    expr {$voltage < 2.0 ? "" : 1.1735e6 * ($voltage - 1.0) / 1.2}
}
set master linear_master
set asked {}
proc search::vco_frequencies {name voltages} {
    global master asked
    lappend asked {*}$voltages
    if {$master eq "failing"} {
        error "spice: ngspice stopped on the deck $name"
    }
    set result {}
    foreach voltage $voltages {
        lappend result [$master $voltage]
    }
    return $result
}

# ---- bracket from the window's points
test bracket-plain "a window holding 2 MHz gives its points, a dead bottom as 0 Hz" -body {
    search::bracket {{0.8 {}} {1.65 2.6e6} {2.5 4.11e6}}
} -result {{0.8 0.0} {1.65 2.6e6} {2.5 4.11e6}}
test bracket-order "the points' order does not change the bracket" -body {
    search::bracket {{2.5 4.11e6} {0.8 {}} {1.65 2.6e6}}
} -result {{0.8 0.0} {1.65 2.6e6} {2.5 4.11e6}}
test bracket-above "a top under 2 MHz gives no bracket and says why" -body {
    search::bracket {{0.8 {}} {1.5 0.94e6} {2.2 1.7445e6}}
} -result {} -output "search: 2 MHz lies outside the window (no oscillation to 1.744 MHz)\n"
test bracket-below "a bottom over 2 MHz gives no bracket" -body {
    search::bracket {{0.8 2.1e6} {1.65 3.0e6} {2.5 4.0e6}}
} -result {} -match glob -output "*outside the window*"
test bracket-dead-top "a dead master at the top gives no bracket" -body {
    search::bracket {{0.8 {}} {1.65 2.6e6} {2.5 {}}}
} -result {} -match glob -output "*does not run inside the window*"
test bracket-garbled "a frequency that is not a number fails" -body {
    search::bracket {{0.8 {}} {1.65 abc} {2.5 4.11e6}}
} -returnCodes error -match glob -result "*not a control voltage*"
test bracket-short "two points fail" -body {
    search::bracket {{0.8 {}} {2.5 4.11e6}}
} -returnCodes error -match glob -result "*not 3*"

# ---- coverage figures go out before the search
test coverage-fault "the faulty master prints f_high_mhz 1.1735 at 2.2 V and no bracket" -setup {
    set master faulty_master
    set asked {}
} -body {
    list [pll::coverage 3.0] $asked
} -result {{} {0.8 1.5 2.2}} -match glob -output "f_high_mhz = 1.1735\n*does not run inside the window*"
test coverage-plain "a working master prints both ends" -setup {
    set master linear_master
} -body {
    llength [pll::coverage 3.3]
} -result 3 -output "f_high_mhz = 4.8000\n"

# ---- the search and the bench's ending
test search-linear "a linear master locks at 1.5667 V" -setup {
    set master linear_master
} -body {
    lassign [search::lock_voltage 3.3] lock f_low f_high
    list [format %.4f $lock] $f_low [format %.4g $f_high]
} -result {1.5667 {} 4.8e+06} -match glob -output "*step 0, vctl 1.56667 V gives 2.0000 MHz*"
test main-fault "without 2 MHz in the window the bench prints f_high_mhz and ends normally" -setup {
    set master faulty_master
    set ::env(SIGNOFF_VDD) 3.0
} -body {
    pll::main
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -result {} -match glob -output "f_high_mhz = 1.1735\n*no loop figures\n"
test main-failed-run "a failed simulation is an error, not a result" -setup {
    set master failing
    set ::env(SIGNOFF_VDD) 3.0
} -body {
    pll::main
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -returnCodes error -match glob -result "*ngspice stopped*"

cleanupTests
