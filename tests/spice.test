# ==========================================================================
# spice.test  how a command bench's ngspice run reports a stopped deck
# ==========================================================================
# A stand-in for ngspice on PATH prints the lines of a log and exits with
# a given status, so spice::run is read without a simulator or a kit.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spice.tcl]

set work [file join [temporaryDirectory] spice_test_[pid]]
file delete -force $work
file mkdir [file join $work bin] [file join $work run]
set osdi [file join $work pdk ihp-sg13g2 libs.tech ngspice osdi]
file mkdir $osdi
foreach model {mosvar psp103 psp103_nqs r3_cmc} {
    close [open [file join $osdi $model.osdi] w]
}
set env(PDK_ROOT) [file join $work pdk]
set env(SIGNOFF_DIR) [file join $work run]
set env(SIGNOFF_HEADER) [file join $work run header.spice]
set env(SIGNOFF_NETLIST) [file join $work run cells.spice]
set env(PATH) "[file join $work bin]:$env(PATH)"

# the stand-in prints the case file's lines and exits with its status
proc stand_in {lines status} {
    global work
    set channel [open [file join $work bin ngspice] w]
    puts $channel "#!/bin/sh"
    foreach line $lines {
        puts $channel "echo '$line'"
    }
    puts $channel "exit $status"
    close $channel
    file attributes [file join $work bin ngspice] -permissions 0755
}

test failed-op-names-its-line "a deck whose operating point fails and exits non-zero names the log's first error line" -body {
    stand_in {{Note: Starting source stepping} {Error: Transient op failed, timestep too small} {Error: The operating point could not be simulated successfully.}} 1
    catch {spice::run deck "title" "* body"} message
    set message
} -match glob -result "spice: ngspice failed on deck.sp: Error: Transient op failed, timestep too small; *"

test failed-run-without-error-line "a non-zero exit with no error line still fails" -body {
    stand_in {{Circuit: title}} 1
    list [catch {spice::run deck "title" "* body"} message] [string match "spice: ngspice failed on deck.sp: *" $message]
} -result {1 1}

test stop-in-a-good-exit "a stopped step in a run that exits with 0 fails with its line" -body {
    stand_in {{doAnalyses: TRAN:  Timestep too small; time = 1e-05} {x = 1}} 0
    catch {spice::run deck "title" "* body"} message
    set message
} -match glob -result "spice: deck.sp: doAnalyses: TRAN:  Timestep too small*"

test figures-of-a-clean-run "a clean run returns its figures" -body {
    stand_in {{fc_mhz = 2.00968} {Note: done}} 0
    spice::run deck "title" "* body"
} -result {fc_mhz 2.00968}

file delete -force $work
cleanupTests
