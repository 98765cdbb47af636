# ==========================================================================
# trim_procedure.test  tester's tone levels and code search
# ==========================================================================
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_tester.tcl]
source [file join $root scripts trim_pick.tcl]

# Two tones and an optional third on uneven steps of 1, 2 and 3 ns, as a
# simulator's time points are
proc record {tones from to} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    set time $from
    set index 0
    while {$time <= $to} {
        set value 0.0
        foreach tone $tones {
            lassign $tone amplitude frequency phase
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $frequency * $time + $phase)}]
        }
        lappend times $time
        lappend values $value
        set time [expr {$time + (1 + $index % 3) * 1e-9}]
        incr index
    }
    return [list $times $values]
}

proc near {value expected share} {
    return [expr {abs($value / $expected - 1.0) < $share}]
}

# balance of a slave 0.7 dB a code, zero at the given fractional code
proc slave_balance {code zero} {
    return [expr {0.7 * ($zero - $code)}]
}

# The tester's whole search on that slave; returns {codes pick}
proc run_search {zero target} {
    set readings {}
    while 1 {
        lassign [tester::search $readings $target] next
        if {$next eq ""} {
            break
        }
        lappend readings [list $next [slave_balance $next $zero]]
    }
    set codes {}
    foreach reading $readings {
        lappend codes [lindex $reading 0]
    }
    return [list $codes [tester::pick $readings $target]]
}

# ---- tone levels
test tone-levels "two tones of 25 and 12.5 mV read within 0.1 %" -body {
    lassign [record {{25e-3 1.488e6 0.3} {12.5e-3 2.688e6 -1.1}} 19e-6 27e-6] times values
    set low [tester::tone_level $times $values 1.488e6 20e-6 26.72e-6]
    set high [tester::tone_level $times $values 2.688e6 20e-6 26.72e-6]
    list [near $low 25e-3 1e-3] [near $high 12.5e-3 1e-3]
} -result {1 1}

test tone-interferer "a 2 MHz tone 20 dB down moves a level by less than 0.01 dB" -body {
    lassign [record {{25e-3 1.488e6 0.0} {25e-3 2.688e6 0.0} {2.5e-3 2.0e6 0.7}} 19e-6 27e-6] times values
    set low [tester::tone_level $times $values 1.488e6 20e-6 26.72e-6]
    set high [tester::tone_level $times $values 2.688e6 20e-6 26.72e-6]
    list [expr {abs(20.0 * log10($low / 25e-3)) < 0.01}] [expr {abs(20.0 * log10($high / 25e-3)) < 0.01}]
} -result {1 1}

test tone-garbled "a sample that is not a number fails" -body {
    lassign [record {{25e-3 1.488e6 0.0}} 19e-6 27e-6] times values
    lset values 2000 nan
    tester::tone_level $times $values 1.488e6 20e-6 26.72e-6
} -returnCodes error -match glob -result "*is not a number"

test tone-sparse "a window with too few points fails" -body {
    tester::tone_level {20e-6 23e-6 26e-6} {0 0 0} 1.488e6 20e-6 26.72e-6
} -returnCodes error -match glob -result "*needed*"

test tone-lengths "times and values of unequal length fail" -body {
    tester::tone_level {1 2 3} {1 2} 1.488e6 0 3
} -returnCodes error -match glob -result "*times against*"

# ---- balance and levels
test balance-sign "a stronger upper edge reads positive, the swapped pair negative" -body {
    list [format %.4f [tester::balance 0.0125 0.025]] [format %.4f [tester::balance 0.025 0.0125]]
} -result {6.0206 -6.0206}

test balance-zero "a zero level fails" -body {
    tester::balance 0 0.025
} -returnCodes error -match glob -result "*not a positive amplitude"

test levels-missing "an edge 20 dB below its source is a missing tone" -body {
    tester::check_levels 8 0.04 0.004 0.05
} -returnCodes error -match glob -result "*tone missing"

test levels-present "edges at -3 dB pass" -body {
    tester::check_levels 8 0.035 0.036 0.05
} -result {}

# ---- search
test search-order "a slave centred at code 9.3 is searched 8, 12, 10, 9, 10" -body {
    run_search 9.3 0.0
} -result {{8 12 10 9 10} 9}

test search-even "a result of 8 needs no fifth reading" -body {
    run_search 8.4 0.0
} -result {{8 12 10 9} 8}

test search-bottom "a slave at code 0.2 reads code 0 last" -body {
    run_search 0.2 0.0
} -result {{8 4 2 1 0} 0}

test search-target "a target of -0.24 dB moves the pick of a slave at 8.4 to 9" -body {
    run_search 8.4 -0.24
} -result {{8 12 10 9} 9}

test search-every-zero "the search picks trim::pick's code for every centre inside the range" -body {
    set wrong {}
    for {set step 0} {$step < 150} {incr step} {
        set zero [expr {0.05 + 0.1 * $step}]
        set rows {}
        for {set code 0} {$code < 16} {incr code} {
            set balance [slave_balance $code $zero]
            lappend rows [list $code [expr {-2.5 - 0.5 * $balance}] [expr {-2.5 + 0.5 * $balance}]]
        }
        set expected [trim::pick $rows -1.0]
        lassign [run_search $zero 0.0] codes picked
        if {$picked != $expected || [llength $codes] > 5} {
            lappend wrong [list $zero $codes $picked $expected]
        }
    }
    set wrong
} -result {}

test search-wrong-code "a reading at a code the search did not ask for fails" -body {
    tester::search {{8 0.5} {10 -0.2}} 0.0
} -returnCodes error -match glob -result "*is code 10 where the search asks for 12"

test search-extra "a reading after a complete search fails" -body {
    tester::search {{8 0.28} {12 -2.5} {10 -1.1} {9 -0.4} {9 -0.4}} 0.0
} -returnCodes error -match glob -result "*readings for a search of 4"

test search-garbled "a reading that is not {code balance} fails" -body {
    tester::search {{8 high}} 0.0
} -returnCodes error -match glob -result "*is not {code balance}"

test pick-incomplete "a pick before the search is complete fails" -body {
    tester::pick {{8 0.5} {12 -2.3}} 0.0
} -returnCodes error -match glob -result "*still to be measured"

test pick-above "edges above balance at code 15 fail" -body {
    run_search 16.2 0.0
} -returnCodes error -match glob -result "*do not balance inside the trim range*code 15*"

test pick-below "edges below balance at code 0 fail" -body {
    run_search -1.0 0.0
} -returnCodes error -match glob -result "*do not balance inside the trim range*code 0*"

test pick-tie "a tie between two codes goes to the lower" -body {
    tester::pick {{8 0.35} {12 -2.45} {10 -1.05} {9 -0.35}} 0.0
} -result 8

test pick-closer-upper "the upper code wins when it is closer, in either order of sizes" -body {
    list [tester::pick {{8 0.40} {12 -2.4} {10 -1.0} {9 -0.30}} 0.0] \
         [tester::pick {{8 0.30} {12 -2.5} {10 -1.1} {9 -0.40}} 0.0]
} -result {9 8}

# ---- pins
test pins-bits "t0 is the least significant pin and t3 the most" -body {
    set times {0 1 2}
    list [tester::pin_code $times {{3.3 3.3 3.3} {0 0 0} {0 0 0} {0 0 0}} 0 2 3.3] \
         [tester::pin_code $times {{0 0 0} {0 0 0} {0 0 0} {3.3 3.3 3.3}} 0 2 3.3] \
         [tester::pin_code $times {{3.3 3.3 3.3} {0 0 0} {3.3 3.3 3.3} {3.3 3.3 3.3}} 0 2 3.3]
} -result {1 8 13}

test pins-midlevel "a pin between the logic levels fails" -body {
    tester::pin_code {0 1 2} {{1.6 1.6 1.6} {0 0 0} {0 0 0} {0 0 0}} 0 2 3.3
} -returnCodes error -match glob -result "*not a logic level"

test pins-count "three pins fail" -body {
    tester::pin_code {0 1 2} {{0 0 0} {0 0 0} {0 0 0}} 0 2 3.3
} -returnCodes error -match glob -result "*3 trim pins*"

# ---- headers and netlists
set nominal "* tt\n.lib /kit/cornerMOShv.lib mos_tt\n.option seed=1 vntol=5e-5\n.temp 27\n.param vdd=3.3\n"
set sampled "* tt sample 8\n.lib /kit/cornerMOShv.lib mos_tt_mismatch\n.option seed=8 vntol=5e-5\n.temp 27\n.param vdd=3.3\n"

test header-same "a sample's header matches its corner's" -body {
    tester::header_differs $sampled $nominal
} -result {}

test header-temperature "a header of another temperature differs" -body {
    tester::header_differs [string map {27 85} $sampled] $nominal
} -match glob -result "*.temp 85*"

test netlist-comment "netlists that differ in a comment line are the same" -body {
    tester::same_netlist "* cells of bench trim\nx1 a b ota\n" "* cells of bench trim_procedure\nx1 a b ota\n"
} -result 1

test netlist-device "netlists that differ in a device line are not" -body {
    tester::same_netlist "* cells\nxc1 a 0 cap_cmim w=28.84u\n" "* cells\nxc1 a 0 cap_cmim w=27.38u\n"
} -result 0

cleanupTests
