# ==========================================================================
# logic_bench.tcl  self-test counter around the model, and its reset test
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] logic.tcl]

# Build products go to the run's folder, or build/logic outside signoff.
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set directory $env(SIGNOFF_DIR)
} else {
    set directory [file join build logic]
}
set case [file join tests cases model_tt.txt]
set status 0

# ---- bench around the model
if {[catch {
    set params [model::read_params $case]
    set bench [logic::bench $params [file join $directory bench]]
} message]} {
    puts stderr "logic_bench: $message"
    set status 1
} else {
    foreach line [dict get $bench lines] {
        puts $line
    }
    puts "failures = [dict get $bench failures]"
}

# ---- reset test
if {[catch {
    set reset [logic::reset_test rtl [file join $directory reset]]
} message]} {
    puts stderr "logic_bench: $message"
    set status 1
} else {
    foreach line [dict get $reset lines] {
        puts $line
    }
    puts "x_outputs = [dict get $reset x_outputs]"
}

exit $status
