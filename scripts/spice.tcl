# ==========================================================================
# spice.tcl  runs ngspice decks for the command benches
# ==========================================================================
# A deck is written into the run folder with the corner's header and the
# cells' netlist that the sign-off tool hands over, run in batch on one
# thread, and its "name = number" lines are returned as a dict. A deck
# that ngspice rejects, or that prints a figure it was asked for with no
# value, raises an error.

namespace eval spice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc spice::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "spice: $name is not set"
    }
    return $env($name)
}

# .spiceinit beside the decks: one thread and the kit's compiled models
proc spice::prepare {directory} {
    set pdk [file join [spice::environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $directory .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        set path [file join $pdk $model.osdi]
        if {![file exists $path]} {
            close $channel
            error "spice: no compiled model $path"
        }
        puts $channel "osdi $path"
    }
    close $channel
}

# Idle tester on ometune's self-test pins, with the counter's model: vddd
# ramps with vdd, reset is driven high, low and high so that every register
# of the co-simulated counter sees an asserting edge, and scan is held idle.
proc spice::test_pins {} {
    variable root
    set counter [file join $root build selftest.vvp]
    if {![file exists $counter]} {
        error "spice: no compiled counter $counter (make rtl)"
    }
    return [string map [list @COUNTER@ $counter] {
.model selftest_rtl d_cosim(simulation="ivlng" sim_args=["@COUNTER@"])
vvddd      vddd 0 pwl(0 0 2u {vddd})
vrst       rstsrc 0 pwl(0 0 2u {vddd} 3u {vddd} 3.002u 0 4u 0 4.002u {vddd})
rrst       rstsrc rst_n 1k
vsen       sensrc 0 {vddd}
rsen       sensrc scan_en 1k
vsclk      sclksrc 0 0
rsclk      sclksrc scan_clk 1k
vsin       sinsrc 0 0
rsin       sinsrc scan_in 1k
cscan      scan_out 0 1p
}]
}

# a line of ngspice's log that reports an error or a stopped step
proc spice::error_line {line} {
    regexp {(?i)\merror\M|timestep too small} $line
}

# body: the deck after its title, header and netlist; tolerated: patterns
# of error lines the caller expects and judges itself. Returns the figures.
proc spice::run {name title body {includes {vco bpf loop selftest ometune}} {tolerated {}}} {
    variable root
    set directory [spice::environment SIGNOFF_DIR]
    spice::prepare $directory
    set deck [file join $directory $name.sp]
    set channel [open $deck w]
    puts $channel $title
    puts $channel ".include [spice::environment SIGNOFF_HEADER]"
    puts $channel ".include [spice::environment SIGNOFF_NETLIST]"
    foreach level $includes {
        puts $channel ".include [file join $root cells $level.spice]"
    }
    puts $channel $body
    puts $channel ".end"
    close $channel
    set log [file join $directory $name.log]
    set here [pwd]
    cd $directory
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    set channel [open $log r]
    set output [read $channel]
    close $channel
    # ngspice 45 also exits non-zero on a deck whose operating point
    # fails, so the log's first error line goes into the message, where a
    # caller that judges such a stop itself can read it.
    if {$failed} {
        foreach line [split $output \n] {
            if {[spice::error_line $line]} {
                set message "[string trim $line]; $message"
                break
            }
        }
        error "spice: ngspice failed on $name.sp: $message (log $log)"
    }
    foreach line [split $output \n] {
        if {[spice::error_line $line]} {
            set expected 0
            foreach pattern $tolerated {
                if {[regexp $pattern $line]} {
                    set expected 1
                }
            }
            if {!$expected} {
                error "spice: $name.sp: [string trim $line] (log $log)"
            }
        }
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# the named figure as a number, or an error
proc spice::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "spice: no figure '$name' (have [dict keys $figures])"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "spice: figure '$name' is '$value', not a number"
    }
    return $value
}
