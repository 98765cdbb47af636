# ==========================================================================
# startup_post.tcl  bias settling time after each supply ramp
# ==========================================================================
# t_bias_us is the time from the supply crossing 90 % until every bias
# quantity last enters +-5 % of its good value, taken from the copy on a
# steady supply; the worse of the two ramps is printed. A bias not
# established within the run gives the run's length after the 90 % point,
# a lower bound that fails the row. Sourced by a test, it only defines
# procs.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval startup {
    variable tolerance     0.05
    variable least_current 5e-6
}

# --------------------------------------------------------------------------
# Settling of one ramp
# --------------------------------------------------------------------------

# Returns {seconds settled} for one ramp's quantities against their good
# values. A quantity still outside its band when the record ends has not
# settled within the run, so the record's length after start is returned
# as a lower bound, with settled 0.
proc startup::ramp_settle {times columns goods start} {
    variable tolerance
    if {[llength $columns] == 0 || [llength $columns] != [llength $goods]} {
        error "startup: [llength $columns] columns against [llength $goods] good values"
    }
    set stop [lindex $times end]
    if {![measure::number $stop] || ![measure::number $start] || $stop <= $start} {
        error "startup: no record after the 90 % point at '$start' s"
    }
    foreach values $columns good $goods {
        if {![measure::number $good] || $good == 0} {
            error "startup: '$good' is no good value to settle to"
        }
        set last [lindex $values end]
        if {![measure::number $last]} {
            error "startup: the record ends at '$last', not a number"
        }
        if {abs($last - $good) > abs($good) * $tolerance} {
            return [list [expr {$stop - $start}] 0]
        }
    }
    set worst 0.0
    foreach values $columns good $goods {
        set worst [expr {max($worst, [measure::settle_time $times $values $good $tolerance $start])}]
    }
    return [list $worst 1]
}

# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

proc startup::main {} {
    global env
    variable least_current
    lassign [measure::post_environment startup_post] directory vdd

    set good [measure::read_table [file join $directory startup_op.dat] 1]
    set in_good [lindex [measure::column $good in_good] 0]
    set ip_good [lindex [measure::column $good ip_good] 0]
    set vcm_good [lindex [measure::column $good vcm_good] 0]

    # A steady copy under half its 10 uA unit has no running operating
    # point, so there is no band to settle into and neither ramp counts as
    # established: each gives the run's length after its 90 % point.
    set running [expr {$in_good >= $least_current && $ip_good >= $least_current}]
    if {!$running} {
        puts "startup: the steady bias carries [format %.3g $in_good] A and [format %.3g $ip_good] A, not a running bias"
    }

    set table [measure::read_table [file join $directory startup.dat]]
    set times [measure::column $table time]
    set stop [lindex $times end]
    set figures {}
    foreach ramp {fast slow} {
        set supply [measure::column $table v(vdd$ramp)]
        set start [lindex [measure::crossings $times $supply [expr {0.9 * $vdd}] rise] 0]
        if {$start eq ""} {
            puts "startup: the $ramp ramp never reaches 90 % of vdd"
            exit 1
        }
        if {$running} {
            set columns {}
            foreach column [list in_$ramp ip_$ramp v(vcm$ramp)] {
                lappend columns [measure::column $table $column]
            }
            lassign [startup::ramp_settle $times $columns [list $in_good $ip_good $vcm_good] $start] settle settled
        } else {
            set settle [expr {$stop - $start}]
            set settled 0
        }
        set microseconds [format %.3f [expr {$settle * 1e6}]]
        if {$settled} {
            puts "startup: $ramp ramp settles $microseconds us after 90 % of vdd"
        } else {
            puts "startup: $ramp ramp not established in the $microseconds us after 90 % of vdd"
        }
        lappend figures $settle
    }
    lassign [measure::worst $figures] worst index
    puts "t_bias_us = [format %.3f [expr {$worst * 1e6}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    startup::main
}
