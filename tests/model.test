# ==========================================================================
# model.test  real-number model and its runner
# ==========================================================================
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]

set case [file join $root tests cases model_tt.txt]
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base model_test_[pid]]
file mkdir $scratch

# copy of the case file with one line changed (or dropped when to is "")
proc variant {name from to} {
    set channel [open $::case r]
    set text [read $channel]
    close $channel
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp "^$from\\s*=" $line]} {
            set found 1
            if {$to ne ""} {
                lappend lines $to
            }
        } else {
            lappend lines $line
        }
    }
    if {!$found} {
        error "variant: no line for $from"
    }
    set path [file join $::scratch $name.txt]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

set params [model::read_params $case]

# --------------------------------------------------------------------------
# Parameter file
# --------------------------------------------------------------------------

test model-read "the typical case reads, tables as lists" -body {
    list [dict get $params vdd] [llength [dict get $params c_trim]] \
        [llength [dict get $params mirror_vctl]] [dict get $params slave_k_in]
} -result {3.3 16 34 0.95}
test model-garbled-value "a value that is not a number fails" -body {
    model::read_params [variant garbled_value lf_r "lf_r = 58.9k"]
} -returnCodes error -match glob -result "*'58.9k' of 'lf_r' is not a number*"
test model-garbled-line "a line without '=' fails" -body {
    model::read_params [variant garbled_line lf_r "lf_r 58.9e3"]
} -returnCodes error -match glob -result "*is not 'name = value'*"
test model-missing "a missing name fails" -body {
    model::read_params [variant missing icp_dn ""]
} -returnCodes error -match glob -result "*'icp_dn' is missing*"
test model-empty "a name without a value fails" -body {
    model::read_params [variant empty c_slave "c_slave ="]
} -returnCodes error -match glob -result "*'c_slave' has no value*"
test model-unknown "an unknown name fails" -body {
    model::read_params [variant unknown lf_r "lf_rr = 58.9e3"]
} -returnCodes error -match glob -result "*unknown name 'lf_rr'*"
test model-short-table "a table shorter than its axis fails" -body {
    model::read_params [variant short ota_gout "ota_gout = 0.26e-6 0.433e-6"]
} -returnCodes error -match glob -result "*'ota_gout' holds 2 values, 'ota_itail' 3*"
test model-descending "an axis out of order fails" -body {
    model::read_params [variant descending ota_itail "ota_itail = 55e-6 33e-6 93.5e-6"]
} -returnCodes error -match glob -result "*'ota_itail' is not ascending*"
test model-no-file "a missing file fails" -body {
    model::read_params [file join $scratch none.txt]
} -returnCodes error -match glob -result "*no parameter file*"
test model-write "a written file reads back the same" -body {
    set path [model::write_params [file join $scratch written.txt] $params]
    expr {[model::read_params $path] eq $params}
} -result 1

# --------------------------------------------------------------------------
# Slave alone
# --------------------------------------------------------------------------

# vctl near the typical lock
set held 1.336
set middle [model::slave $params $held 8 1.0]

test model-slave-centre "the slave at the typical lock centres on 2 MHz with 1.2 MHz width" -body {
    list [expr {abs([dict get $middle fc_mhz] / 2.0 - 1) < 0.01}] \
        [expr {abs([dict get $middle bw_mhz] / 1.2 - 1) < 0.05}] \
        [expr {[dict get $middle att1m_db] > 13 && [dict get $middle att1m_db] < 18}]
} -result {1 1 1}
test model-slave-codes "code 0 raises fc and code 15 lowers it, about 1.25 % a code" -body {
    set fc8 [dict get $middle fc_mhz]
    set fc0 [dict get [model::slave $params $held 0 1.0] fc_mhz]
    set fc15 [dict get [model::slave $params $held 15 1.0] fc_mhz]
    set up [expr {($fc0 / $fc8 - 1) / 8 * 100}]
    set down [expr {(1 - $fc15 / $fc8) / 7 * 100}]
    list [expr {$up > 1.0 && $up < 1.5}] [expr {$down > 1.0 && $down < 1.5}]
} -result {1 1}
test model-slave-tones "the edge tones balance at the centre and tilt with the code" -body {
    set low [model::slave $params $held 12 1.0]
    list [expr {abs([dict get $middle gain_high_db] - [dict get $middle gain_low_db]) < 0.5}] \
        [expr {[dict get $low gain_low_db] > [dict get $low gain_high_db]}]
} -result {1 1}
test model-slave-scale "2 % more node capacitance lowers fc by 2 %" -body {
    set scaled [dict get [model::slave $params $held 8 1.02] fc_mhz]
    expr {abs($scaled / [dict get $middle fc_mhz] * 1.02 - 1) < 1e-3}
} -result 1
test model-slave-current "a higher vctl raises fc" -body {
    expr {[dict get [model::slave $params 1.5 8 1.0] fc_mhz] > [dict get $middle fc_mhz] * 1.1}
} -result 1
test model-slave-code "a trim code outside 0 to 15 fails" -body {
    model::slave $params $held 16 1.0
} -returnCodes error -match glob -result "*not 0 to 15*"
test model-no-icarus "a missing Icarus fails" -setup {
    set path $env(PATH)
    set env(PATH) [file join $scratch nowhere]
    unset -nocomplain ::auto_execs
} -body {
    model::slave $params $held 8 1.0
} -cleanup {
    set env(PATH) $path
    unset -nocomplain ::auto_execs
} -returnCodes error -match glob -result "*Icarus*not installed*"

# --------------------------------------------------------------------------
# Loop from power-up
# --------------------------------------------------------------------------

test model-lock "the typical case locks with fc within 2 % of 2.00 MHz" -body {
    set result [model::run $params {} [file join $scratch lock]]
    list [dict exists $result t_lock_us] \
        [expr {[dict get $result t_lock_us] < 150}] \
        [expr {abs([dict get $result fc_mhz] / 2.0 - 1) < 0.02}] \
        [expr {[dict get $result vctl_v] > 0.8 && [dict get $result vctl_v] < 2.5}] \
        [expr {[dict get $result vco_amp_mv] > 100 && [dict get $result vco_amp_mv] < 400}] \
        [file exists [dict get $result record]]
} -result {1 1 1 1 1 1}
test model-no-pump "a pump of zero gives no lock" -body {
    set result [model::run $params {overrides {icp_up 0 icp_dn 0} length 100e-6} \
                    [file join $scratch no_pump]]
    list [dict exists $result t_lock_us] [dict exists $result fc_mhz]
} -result {0 1}
test model-override "an override of an unknown name fails" -body {
    model::run $params {overrides {icp 1e-6}} [file join $scratch unknown]
} -returnCodes error -match glob -result "*unknown parameter 'icp'*"
test model-stimulus "an unknown stimulus fails" -body {
    model::run $params {supply 3.0} [file join $scratch stimulus]
} -returnCodes error -match glob -result "*unknown stimulus 'supply'*"

file delete -force $scratch
cleanupTests
