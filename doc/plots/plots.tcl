# ==========================================================================
# plots.tcl  datasheet curves from a sign-off run
# ==========================================================================
# Usage: tclsh doc/plots/plots.tcl RUN PNG_FOLDER WORK_FOLDER
# Sourced by a test, it only defines procs.

set plots_here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $plots_here]] scripts measure.tcl]

namespace eval plots {
    variable here $plots_here
    variable corners {tt ss_cold ss_hot ff_cold}
    variable samples 10
    # the master's waveform: the last 3 us of the lock run, six periods
    variable wave_span 3e-6
}

# --------------------------------------------------------------------------
# Reading the run
# --------------------------------------------------------------------------

proc plots::read_text {path what} {
    if {![file readable $path]} {
        error "plots: no $what ($path)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Slave's AC curve at one corner, as the lock bench saves it with vector
# names: rows of {MHz dB}, which must run upwards from 0.5 MHz to 6 MHz.
proc plots::response {run corner} {
    set path [file join $run spec lock $corner slave_ac.dat]
    if {![file exists $path]} {
        error "plots: the run holds no slave AC curve at $corner ($path)"
    }
    set table [measure::read_table $path 20]
    set curve {}
    set last 0.0
    foreach frequency [measure::column $table frequency] gain [measure::column $table gain] {
        if {$frequency <= $last} {
            error "plots: $path: the frequency does not rise at $frequency Hz"
        }
        set last $frequency
        lappend curve [list [expr {$frequency / 1e6}] $gain]
    }
    set first [lindex $curve 0 0]
    set final [lindex $curve end 0]
    if {abs($first / 0.5 - 1.0) > 0.01 || abs($final / 6.0 - 1.0) > 0.01} {
        error "plots: $path runs from $first to $final MHz, not 0.5 to 6 MHz"
    }
    return $curve
}

# Centres of one mismatch sample's trim codes from its bench log: a list of
# {code MHz} for the codes 0 to 15, each exactly once.
proc plots::trim_centres {path} {
    set pattern {^trim: code (\d+), edges (\S+) / (\S+) dB, centre (\S+) MHz$}
    set centres [dict create]
    foreach line [split [plots::read_text $path "trim bench log"] \n] {
        set line [string trim $line]
        if {![string match "trim: code *" $line]} {
            continue
        }
        if {![regexp $pattern $line -> code low high centre] || ![measure::number $centre] || $centre <= 0} {
            error "plots: $path: unreadable line '$line'"
        }
        if {$code > 15} {
            error "plots: $path gives code $code, beyond 15"
        }
        if {[dict exists $centres $code]} {
            error "plots: $path gives code $code twice"
        }
        dict set centres $code $centre
    }
    set result {}
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $centres $code]} {
            error "plots: $path gives no centre for code $code"
        }
        lappend result [list $code [dict get $centres $code]]
    }
    return $result
}

# Lock time in seconds from the lock bench's figures
proc plots::lock_time {path} {
    set text [plots::read_text $path "lock bench figures"]
    if {![regexp -line {^t_lock_us = (\S+)$} $text -> locked] || ![measure::number $locked]} {
        error "plots: $path gives no t_lock_us, so the run did not lock"
    }
    return [expr {$locked * 1e-6}]
}

# Master's waveform over the last span of the run, which must lie wholly
# after the lock: rows of {us mV}.
proc plots::wave {times values locked span} {
    set stop [lindex $times end]
    set start [expr {$stop - $span}]
    if {$start < $locked} {
        error "plots: the last [expr {$span * 1e6}] us begin before the lock at [expr {$locked * 1e6}] us"
    }
    set rows {}
    foreach time $times value $values {
        if {$time >= $start} {
            lappend rows [list [expr {$time * 1e6}] [expr {$value * 1e3}]]
        }
    }
    if {[llength $rows] < 100} {
        error "plots: only [llength $rows] samples of the master in the last [expr {$span * 1e6}] us"
    }
    return $rows
}

# --------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------

# blocks: lists of rows, written as gnuplot data sets two blank lines apart
proc plots::write_data {path blocks} {
    set channel [open $path w]
    set sets {}
    foreach block $blocks {
        set lines {}
        foreach row $block {
            lappend lines [join $row " "]
        }
        lappend sets [join $lines \n]
    }
    puts $channel [join $sets \n\n\n]
    close $channel
}

# Each group removes its old PNGs first, so a failed drawing never leaves
# one from another run behind.
proc plots::draw {script png variables} {
    variable here
    set settings [list "style='[file join $here style.gp]'" "output='$png.part'"]
    foreach {name value} $variables {
        if {[measure::number $value]} {
            lappend settings "$name=$value"
        } else {
            lappend settings "$name='$value'"
        }
    }
    if {[catch {exec gnuplot -e [join $settings "; "] [file join $here $script] 2>@1} message]} {
        file delete -force $png.part
        error "plots: gnuplot failed on $script: $message"
    }
    if {![file exists $png.part] || [file size $png.part] == 0} {
        error "plots: gnuplot wrote no $png"
    }
    file rename -force $png.part $png
    puts "plots: wrote $png"
}

proc plots::filter_response {run output work} {
    variable corners
    file delete -force [file join $output filter_response.png]
    set blocks {}
    set missing {}
    foreach corner $corners {
        if {[catch {plots::response $run $corner} curve]} {
            lappend missing $curve
        } else {
            lappend blocks $curve
        }
    }
    if {[llength $missing]} {
        error "[join $missing \n]\nplots: the filter response is not drawn"
    }
    set data [file join $work response.dat]
    plots::write_data $data $blocks
    plots::draw response.gp [file join $output filter_response.png] [list data $data]
}

proc plots::trim_curves {run output work} {
    variable samples
    file delete -force [file join $output trim_centre.png]
    set blocks {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        lappend blocks [plots::trim_centres [file join $run spec trim tt_sample_$sample command.log]]
    }
    set data [file join $work trim.dat]
    plots::write_data $data $blocks
    plots::draw trim.gp [file join $output trim_centre.png] [list data $data]
}

proc plots::lock_curves {run output work} {
    variable wave_span
    file delete -force [file join $output lock_vctl.png] [file join $output vco_wave.png]
    set folder [file join $run spec lock tt]
    set path [file join $folder lock.dat]
    if {![file exists $path]} {
        error "plots: the run holds no lock record at tt ($path)"
    }
    set locked [plots::lock_time [file join $folder post.log]]
    set table [measure::read_table $path]
    set times [measure::column $table time]

    set rows {}
    foreach time $times value [measure::column $table v(xdut.vctl)] {
        lappend rows [list [expr {$time * 1e6}] $value]
    }
    set data [file join $work lock.dat]
    plots::write_data $data [list $rows]
    plots::draw lock.gp [file join $output lock_vctl.png] [list data $data locked [expr {$locked * 1e6}]]

    set data [file join $work vco.dat]
    plots::write_data $data [list [plots::wave $times [measure::column $table vco] $locked $wave_span]]
    plots::draw vco.gp [file join $output vco_wave.png] [list data $data]
}

# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

proc plots::main {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh doc/plots/plots.tcl RUN PNG_FOLDER WORK_FOLDER"
        exit 2
    }
    lassign $arguments run output work
    set run [file normalize $run]
    if {![file isdirectory [file join $run spec]]} {
        puts "plots: $run is not a sign-off run folder (no spec/)"
        exit 1
    }
    puts "plots: reading run $run"
    file mkdir $output $work

    set failed 0
    foreach step {filter_response trim_curves lock_curves} {
        if {[catch {plots::$step $run $output $work} message]} {
            puts $message
            incr failed
        }
    }
    if {$failed} {
        puts "plots: $failed of 3 groups not drawn"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    plots::main $argv
}
