# ==========================================================================
# logic.test  logic bench's logs, master offset and reset test
# ==========================================================================
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic.tcl]

set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base logic_test_[pid]]
file mkdir $scratch

# ---- logs
set passing {PASS slip: master 1.9600 MHz, a cycle every 25.0 us
PASS scan_word: 29 reads equal the counter's registers
failures = 0
selftest_tb.sv:304: $finish called at 393450000 (1ps)}

set failing {PASS slip: master 1.9600 MHz
FAIL scan_word: 1 of 29 reads differ
failures = 1}

# copy of the RTL with one line taken out of a reset branch
proc without {name line} {
    set directory [file join $::scratch $name]
    file mkdir $directory
    foreach source [glob -directory [file join $::root rtl] *.sv] {
        file copy -force $source $directory
    }
    set path [file join $directory selftest.sv]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string first $line $text] < 0} {
        error "without: no line '$line'"
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $line\n ""] $text]
    close $channel
    return $directory
}

# mirror 40 uA/V from 10 uA, Gm 1.4 x the tail current, 5.8 pF
proc linear_params {} {
    set vctl {}
    set ivco {}
    for {set n 0} {$n <= 66} {incr n} {
        lappend vctl [expr {$n * 0.05}]
        lappend ivco [expr {10e-6 + 40e-6 * $n * 0.05}]
    }
    return [dict create mirror_vctl $vctl mirror_ivco $ivco ota_itail {5e-6 205e-6} \
                ota_gm {7e-6 287e-6} c_master 5.8e-12]
}
proc linear_control {frequency} {
    expr {(2.0 * 3.141592653589793 * 5.8e-12 * $frequency / 1.4 - 10e-6) / 40e-6}
}

# --------------------------------------------------------------------------
# Logs
# --------------------------------------------------------------------------

test logic-cases "a passing log gives its cases and no failure" -body {
    set result [logic::cases $passing {slip scan_word}]
    list [dict get $result failures] [llength [dict get $result lines]]
} -result {0 2}
test logic-cases-fail "a failed case is counted" -body {
    dict get [logic::cases $failing {slip scan_word}] failures
} -result 1
test logic-cases-missing-case "a case that is not printed fails" -body {
    logic::cases $passing {slip offset scan_word}
} -returnCodes error -match glob -result "*case offset is missing*"
test logic-cases-empty "an empty log fails" -body {
    logic::cases "" {slip scan_word}
} -returnCodes error -match glob -result "*case slip is missing*"
test logic-cases-no-count "a log without its failure count fails" -body {
    logic::cases [string map {"failures = 0" ""} $passing] {slip scan_word}
} -returnCodes error -match glob -result "*no failure count*"
test logic-cases-garbled "a garbled failure count fails" -body {
    logic::cases [string map {"failures = 0" "failures = none"} $passing] {slip scan_word}
} -returnCodes error -match glob -result "*'none' is not a count*"
test logic-cases-disagree "a count that disagrees with the FAIL lines fails" -body {
    logic::cases [string map {"failures = 1" "failures = 0"} $failing] {slip scan_word}
} -returnCodes error -match glob -result "*counts 0 failures, its cases 1*"
test logic-cases-twice "a case printed twice fails" -body {
    logic::cases "PASS slip: a\n$passing" {slip scan_word}
} -returnCodes error -match glob -result "*slip printed twice*"
test logic-x-outputs "x_outputs is read" -body {
    logic::x_outputs "scan_out after reset: 0\nx_outputs = 3\n"
} -result 3
test logic-x-outputs-missing "a reset log without x_outputs fails" -body {
    logic::x_outputs "scan_out after reset: 0\n"
} -returnCodes error -match glob -result "*no x_outputs*"
test logic-x-outputs-garbled "a garbled x_outputs fails" -body {
    logic::x_outputs "x_outputs = x\n"
} -returnCodes error -match glob -result "*'x' is not a count*"

# --------------------------------------------------------------------------
# Master off frequency
# --------------------------------------------------------------------------

test logic-control-slow "the control for 1.96 MHz on a linear master" -body {
    expr {abs([logic::master_control [linear_params] 1.96e6] - [linear_control 1.96e6]) < 1e-9}
} -result 1
test logic-control-fast "the control for 2.1 MHz lies above the one for 1.96 MHz" -body {
    set fast [logic::master_control [linear_params] 2.1e6]
    list [expr {abs($fast - [linear_control 2.1e6]) < 1e-9}] \
        [expr {$fast > [logic::master_control [linear_params] 1.96e6]}]
} -result {1 1}
test logic-control-outside "a frequency the master cannot reach fails" -body {
    logic::master_control [linear_params] 10e6
} -returnCodes error -match glob -result "*not 10e6 Hz*"

# --------------------------------------------------------------------------
# Icarus runs
# --------------------------------------------------------------------------

test logic-reset "the RTL has no unknown output after reset" -body {
    dict get [logic::reset_test [file join $root rtl] [file join $scratch reset]] x_outputs
} -result 0
test logic-reset-count "a count register without reset shows in the first read" -body {
    set rtl [without no_count_reset "      count_ref   <= '0;"]
    dict get [logic::reset_test $rtl [file join $scratch no_count_reset_run]] x_outputs
} -result 12
test logic-reset-scan "a scan register without reset shows on scan_out" -body {
    set rtl [without no_scan_reset "      scan_word      <= '0;"]
    expr {[dict get [logic::reset_test $rtl [file join $scratch no_scan_reset_run]] x_outputs] >= 1}
} -result 1
test logic-reset-no-rtl "a folder without RTL fails" -body {
    logic::reset_test [file join $scratch nowhere] [file join $scratch empty]
} -returnCodes error -match glob -result "*no RTL*"
test logic-on-frequency "a master on frequency sets the flag, so the offset case fails" -setup {
    set kept $logic::scenarios
    dict set logic::scenarios offset offset 0.0
    dict set logic::scenarios offset until_us 80
} -body {
    set params [model::read_params [file join $root tests cases model_tt.txt]]
    set directory [file join $scratch on_frequency]
    file mkdir $directory
    set image [logic::compile selftest_tb [logic::bench_sources] [file join $directory tb.vvp]]
    set result [logic::scenario $image $params offset $directory]
    list [dict get $result failures] [string match "FAIL offset:*" [lindex [dict get $result lines] 0]]
} -cleanup {
    set logic::scenarios $kept
} -result {1 1}
test logic-no-icarus "a missing Icarus fails" -setup {
    set path $env(PATH)
    set env(PATH) [file join $scratch nowhere]
    unset -nocomplain ::auto_execs
} -body {
    logic::reset_test [file join $root rtl] [file join $scratch no_icarus]
} -cleanup {
    set env(PATH) $path
    unset -nocomplain ::auto_execs
} -returnCodes error -match glob -result "*Icarus*not installed*"

file delete -force $scratch
cleanupTests
