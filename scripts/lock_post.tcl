# ==========================================================================
# lock_post.tcl  lock time, amplitude, tone gain and power from lock.dat
# ==========================================================================
# Reads the record that benches/lock.sp writes in $SIGNOFF_DIR and prints
# its figures as "name = number". Sourced by a test, it only defines procs.

set lock_here [file dirname [file normalize [info script]]]
source [file join $lock_here measure.tcl]
source [file join $lock_here spice.tcl]
source [file join $lock_here slave.tcl]
source [file join $lock_here scan.tcl]

namespace eval lock {
    # held operating point: ibn within 2 % of the transient (vdd - vbp_flt
    # within 1.5 mV is measure::bias_matches)
    variable ibn_tolerance 0.02
    variable window 20e-6
}

# --------------------------------------------------------------------------
# Checks
# --------------------------------------------------------------------------

# The measuring window: the last 20 us of the run, which must lie wholly
# inside the lock. Returns {start stop}.
proc lock::locked_window {locked stop} {
    variable window
    set start [expr {$stop - $window}]
    if {$start < $locked} {
        error "lock: the last [expr {$window * 1e6}] us begin before the lock at $locked s"
    }
    return [list $start $stop]
}

# Phase lock by the edge rule on the record: prints vctl_v and t_lock_us and
# returns the lock time, or prints why there is none and returns "". A run
# without a lock prints no t_lock_us, so its row fails as not measured
# whatever the run's length.
proc lock::lock_time {table vdd} {
    set times [measure::column $table time]
    set stop [lindex $times end]
    set level [expr {$vdd / 2.0}]
    set ref_edges [measure::crossings $times [measure::column $table v(xdut.xloop.refb)] $level rise]
    set feedback_edges [measure::crossings $times [measure::column $table v(xdut.xloop.fb)] $level rise]
    set vctl [measure::column $table v(xdut.vctl)]
    puts "vctl_v = [format %.4f [measure::mean $times $vctl [expr {$stop - 20e-6}] $stop]]"

    if {[catch {measure::lock_time $ref_edges $feedback_edges $times $vctl \
                    10e-9 0.8 [expr {$vdd - 0.8}] 30e-6} locked]} {
        puts "lock: $locked"
        puts "lock: no phase lock within the [format %.1f [expr {$stop * 1e6}]] us run, so no t_lock_us"
        return ""
    }
    puts "t_lock_us = [format %.3f [expr {$locked * 1e6}]]"
    return $locked
}

# The counter's reads over the run: prints the last read's count and flag,
# and the capture time of the read from which the flag stays set, with its
# delay after the lock. Reads are sampled at vddd / 2.
proc lock::scan_figures {table vddd locked} {
    set times [measure::column $table time]
    set words [scan::words $times [measure::column $table v(scan_out)] \
                   [measure::column $table v(scan_clk)] [measure::column $table v(scan_en)] \
                   [expr {$vddd / 2.0}]]
    if {[llength $words] == 0} {
        error "lock: the counter was never read"
    }
    set fields [scan::fields [lindex $words end 1]]
    puts "lock: [llength $words] reads of the counter, the last at [format %.2f [expr {[lindex $words end 0] * 1e6}]] us"
    puts "scan_count = [dict get $fields count]"
    puts "scan_flag = [dict get $fields flag]"
    if {![dict get $fields flag]} {
        puts "lock: the counter's last read shows no lock flag, so no flag_us"
        return
    }
    set flagged [scan::flag_time $words]
    puts "flag_us = [format %.2f [expr {$flagged * 1e6}]]"
    if {$locked ne ""} {
        puts "flag_delay_us = [format %.2f [expr {($flagged - $locked) * 1e6}]]"
    }
}

# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

proc lock::main {} {
    global env
    variable ibn_tolerance
    lassign [measure::post_environment lock_post] directory vdd

    set table [measure::read_table [file join $directory lock.dat]]
    set times [measure::column $table time]
    set stop [lindex $times end]
    puts "lock: the run ends at [format %.2f [expr {$stop * 1e6}]] us"

    # ---- start-up milestones, for the log
    set ibn [measure::column $table v(xdut.ibn)]
    set bias_up [lindex [measure::crossings $times $ibn [expr {0.9 * [lindex $ibn end]}] rise] 0]
    set vco [measure::column $table vco]
    set vco_up ""
    foreach time $times value $vco {
        if {abs($value) > 0.1} {
            set vco_up $time
            break
        }
    }
    puts "lock: bias at 90 % of final at [format %.2f [expr {$bias_up * 1e6}]] us"
    if {$vco_up eq ""} {
        puts "lock: the VCO never reaches 100 mV"
    } else {
        puts "lock: VCO above 100 mV at [format %.2f [expr {$vco_up * 1e6}]] us"
    }

    # ---- phase lock and the counter's flag
    set locked [lock::lock_time $table $vdd]
    if {![info exists env(SIGNOFF_VDDD)]} {
        puts stderr "lock_post: SIGNOFF_VDDD is not set"
        exit 1
    }
    lock::scan_figures $table $env(SIGNOFF_VDDD) $locked
    if {$locked eq ""} {
        exit 0
    }
    set vctl [measure::column $table v(xdut.vctl)]

    # ---- figures over the last 20 us, inside the lock
    lassign [lock::locked_window $locked $stop] start stop
    set amplitude [measure::peak_amplitude $times $vco $start $stop]
    puts "vco_amp_mv = [format %.2f [expr {$amplitude * 1e3}]]"
    set output [measure::tone_amplitude $times [measure::column $table vout] 2e6 $start $stop]
    set input [measure::tone_amplitude $times [measure::column $table vin] 2e6 $start $stop]
    puts "tone_gain_db = [format %.3f [expr {20.0 * log10($output / $input)}]]"
    set current [measure::mean $times [measure::column $table isup] $start $stop]
    puts "p_mw = [format %.3f [expr {$vdd * $current * 1e3}]]"

    # ---- the slave at the held lock
    # Its AC runs on the slave's own path with the cells and corner of this
    # run; the held operating point must agree with the transient's means.
    set header [file join $directory header.spice]
    set channel [open [file join $directory run.sp] r]
    set lines {}
    while {[gets $channel line] >= 0} {
        if {[string match ".include cells.spice*" $line]} {
            break
        }
        lappend lines $line
    }
    close $channel
    set channel [open $header w]
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_NETLIST) [file join $directory cells.spice]

    set vctl_held [measure::mean $times $vctl $start $stop]
    set ibn_tran [measure::mean $times $ibn $start $stop]
    set vbp_tran [measure::mean $times [measure::column $table v(xdut.vbp_flt)] $start $stop]
    # The bias lines start from the transient's means: from the kit's own
    # start the operating point can run off to NaN at a held vctl.
    set nodeset [format ".nodeset v(ibn)=%.5f v(vbp_flt)=%.5f\n" $ibn_tran $vbp_tran]
    set response [slave::response slave_ac $vctl_held $vdd 8 $nodeset]
    set ibn_held [dict get $response op_ibn_v]
    set vbp_held [dict get $response op_vbp_flt_v]
    puts "lock: held operating point ibn [format %.4f $ibn_held] V against [format %.4f $ibn_tran] V, vdd - vbp_flt [format %.5f [expr {$vdd - $vbp_held}]] V against [format %.5f [expr {$vdd - $vbp_tran}]] V"
    if {abs($ibn_held / $ibn_tran - 1.0) > $ibn_tolerance || ![measure::bias_matches $vdd $vbp_held $vbp_tran]} {
        # The lock's own figures above stand; only the AC figures need the
        # held point, so they are left out and their rows fail as not measured.
        puts "lock: the held operating point differs from the transient; no AC figures"
        exit 0
    }
    foreach key {fc_mhz bw_mhz att1m_db peak_db} {
        puts "$key = [format %.5f [dict get $response $key]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lock::main
}
