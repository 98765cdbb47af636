# ==========================================================================
# model_records.test  measurements of the long model records
# ==========================================================================
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_records.tcl]

set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base model_records_test_[pid]]
file mkdir $scratch

# reference edges every 500 ns from 0 to stop, counted in whole ns
proc reference_edges {stop} {
    set edges {}
    for {set time 0} {$time < round($stop * 1e9)} {incr time 500} {
        lappend edges [expr {$time * 1e-9}]
    }
    return $edges
}

# a master at period until change, then on the reference 2 ns late
proc master_edges {period change stop} {
    set edges {}
    set step [expr {round($period * 1e12)}]
    for {set time 1000} {$time < round($change * 1e12)} {incr time $step} {
        lappend edges [expr {$time * 1e-12}]
    }
    for {set time 0} {$time < round($stop * 1e9)} {incr time 500} {
        if {$time >= round($change * 1e9)} {
            lappend edges [expr {($time + 2) * 1e-9}]
        }
    }
    return $edges
}

# a trim run's folder with one command.log a sample
proc trim_folder {name lines} {
    set index 0
    foreach text $lines {
        incr index
        set folder [file join $::scratch $name spec trim tt_sample_$index]
        file mkdir $folder
        set channel [open [file join $folder command.log] w]
        puts $channel $text
        close $channel
    }
    return [file join $::scratch $name]
}

# --------------------------------------------------------------------------
# Cycle slips
# --------------------------------------------------------------------------

set ref [reference_edges 40e-6]

test slips-locked "a master on the reference slips no cycle" -body {
    set slips [records::cycle_slips $ref [master_edges 500e-9 0 40e-6] 0 40e-6]
    list [dict get $slips count] [dict get $slips net]
} -result {0 0}
test slips-fast "a master at 2.5 MHz for 10 us gains five cycles" -body {
    set slips [records::cycle_slips $ref [master_edges 400e-9 10e-6 40e-6] 0 40e-6]
    list [dict get $slips count] [dict get $slips net] \
        [expr {[lindex [dict get $slips times] end] < 10e-6}]
} -result {5 -5 1}
test slips-slow "a master at 1.5 MHz for 12 us loses six cycles" -body {
    set slips [records::cycle_slips $ref [master_edges [expr {1 / 1.5e6}] 12e-6 40e-6] 0 40e-6]
    list [dict get $slips count] [dict get $slips net]
} -result {6 6}
test slips-window "only slips inside the window count" -body {
    set slips [records::cycle_slips $ref [master_edges 400e-9 10e-6 40e-6] 5e-6 40e-6]
    list [dict get $slips count] [dict get $slips net]
} -result {2 -2}
test slips-no-master "no feedback edge fails" -body {
    records::cycle_slips $ref {} 0 40e-6
} -returnCodes error -match glob -result "*no feedback edges*"
test slips-garbled "a garbled edge fails" -body {
    records::cycle_slips $ref {1e-9 x 1e-6} 0 40e-6
} -returnCodes error -match glob -result "*'x', not a number*"
test slips-short "a window with two reference edges fails" -body {
    records::cycle_slips $ref [master_edges 500e-9 0 40e-6] 0 0.6e-6
} -returnCodes error -match glob -result "*fewer than three reference edges*"
test slips-empty-window "a window that ends before it starts fails" -body {
    records::cycle_slips $ref [master_edges 500e-9 0 40e-6] 10e-6 5e-6
} -returnCodes error -match glob -result "*no window*"

# --------------------------------------------------------------------------
# Share within limits and the worst draws
# --------------------------------------------------------------------------

test share-known "three of five inside 1.97 to 2.03" -body {
    records::share_within {1.96 1.975 2.0 2.031 2.029} 1.97 2.03
} -result 0.6
test share-edges "the limits themselves are inside" -body {
    records::share_within {1.97 2.03 1.9699} 1.97 2.03
} -result 0.6666666666666666
test share-empty "no values fails" -body {
    records::share_within {} 1.97 2.03
} -returnCodes error -match glob -result "*no values*"
test share-garbled "a garbled value fails" -body {
    records::share_within {1.99 2.0a} 1.97 2.03
} -returnCodes error -match glob -result "*'2.0a', not a number*"
test share-limits "limits given high first fail" -body {
    records::share_within {1.99 2.0} 2.03 1.97
} -returnCodes error -match glob -result "*are empty*"

set high {2 +1.4 2.028}
set low  {7 -1.3 1.975}
set near {9 +0.1 2.001}
test worst-high "the high draw is furthest, in both orders" -body {
    list [records::worst_rows [list $high $low $near] 2 2.0 1] \
        [records::worst_rows [list $near $low $high] 2 2.0 1]
} -result [list [list $high] [list $high]]
test worst-low "a low draw beats a nearer high one, in both orders" -body {
    set lower {4 -1.6 1.969}
    list [records::worst_rows [list $high $lower] 2 2.0 1] \
        [records::worst_rows [list $lower $high] 2 2.0 1]
} -result [list [list {4 -1.6 1.969}] [list {4 -1.6 1.969}]]
test worst-order "several worst come worst first" -body {
    records::worst_rows [list $near $low $high] 2 2.0 2
} -result [list $high $low]
test worst-garbled "a garbled figure fails" -body {
    records::worst_rows [list $high {3 +0.2 abc}] 2 2.0 1
} -returnCodes error -match glob -result "*not a number*"
test worst-short-row "a row without the column fails" -body {
    records::worst_rows [list $high {3 +0.2}] 2 2.0 1
} -returnCodes error -match glob -result "*no column 2*"
test worst-empty "no rows fails" -body {
    records::worst_rows {} 2 2.0 1
} -returnCodes error -match glob -result "*no rows*"

# --------------------------------------------------------------------------
# Seeded draws
# --------------------------------------------------------------------------

# drand48 after srand48(1) gives 0.041630344772 and 0.454492444729, so the
# first pair of unit normals is -0.279781940705 and 0.082252621320.
test draws-known "seed 1 gives drand48's first pair, scaled by the spread" -body {
    lassign [records::draws 1 2 0.01] first second
    list [expr {abs($first - -0.279781940705e-2) < 1e-12}] \
        [expr {abs($second - 0.082252621320e-2) < 1e-12}]
} -result {1 1}
test draws-fixed "the same seed gives the same draws, another seed others" -body {
    list [expr {[records::draws 1 200 0.005] eq [records::draws 1 200 0.005]}] \
        [expr {[records::draws 1 200 0.005] eq [records::draws 2 200 0.005]}] \
        [llength [records::draws 1 201 0.005]]
} -result {1 0 201}
test draws-spread "2000 draws keep their spread and centre" -body {
    lassign [records::spread [records::draws 1 2000 0.01]] mean sigma
    list [expr {abs($mean) < 0.001}] [expr {$sigma > 0.0095 && $sigma < 0.0105}]
} -result {1 1}
test draws-garbled "a garbled spread fails" -body {
    records::draws 1 10 0.01x
} -returnCodes error -match glob -result "*not a number*"
test draws-count "no draws asked for fails" -body {
    records::draws 1 0 0.01
} -returnCodes error -match glob -result "*'0' draws*"
test draws-seed "a negative seed fails" -body {
    records::draws -1 10 0.01
} -returnCodes error -match glob -result "*not a whole number*"

test spread-known "mean and sample spread of 1 to 4" -body {
    lassign [records::spread {1 2 3 4}] mean sigma
    list $mean [format %.6f $sigma]
} -result {2.5 1.290994}
test spread-one "one value has no spread" -body {
    records::spread {2.0}
} -returnCodes error -match glob -result "*two or more*"

# --------------------------------------------------------------------------
# The transistors' trim run
# --------------------------------------------------------------------------

test centres-read "fc_mid_mhz of every sample, in sample order" -body {
    set lines {}
    for {set i 1} {$i <= 10} {incr i} {
        lappend lines "code = 9\nfc_mid_mhz = 2.0[expr {10 + $i}]\nfc_mhz = 1.99"
    }
    records::trim_centres [trim_folder ten $lines]
} -result {2.011 2.012 2.013 2.014 2.015 2.016 2.017 2.018 2.019 2.020}
test centres-missing "a sample without fc_mid_mhz fails" -body {
    records::trim_centres [trim_folder missing {"fc_mid_mhz = 2.01" "code = 9"}]
} -returnCodes error -match glob -result "*prints no fc_mid_mhz*"
test centres-garbled "a garbled fc_mid_mhz fails" -body {
    records::trim_centres [trim_folder garbled {"fc_mid_mhz = 2.01" "fc_mid_mhz = two"}]
} -returnCodes error -match glob -result "*prints no fc_mid_mhz*"
test centres-none "a folder without samples fails" -body {
    records::trim_centres [file join $scratch nowhere]
} -returnCodes error -match glob -result "*no trim samples*"

# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

test main-unknown "an unknown record fails" -body {
    records::main [list lockup [file join $root tests cases model_tt.txt] $scratch]
} -returnCodes error -match glob -result "*unknown record 'lockup'*"
test main-trim-folder "the trim record without the trim run fails" -body {
    records::main [list trim [file join $root tests cases model_tt.txt] $scratch]
} -returnCodes error -match glob -result "*needs the trim run's folder*"
test main-no-params "a missing parameter file fails" -body {
    records::main [list codes [file join $scratch none.txt] $scratch]
} -returnCodes error -match glob -result "*no parameter file*"

file delete -force $scratch
cleanupTests
