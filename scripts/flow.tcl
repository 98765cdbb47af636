# ==========================================================================
# flow.tcl  figures from the stock flow's logs and reports
# ==========================================================================
# Every procedure returns a number or raises an error. A report that is
# missing, cut short or garbled never yields a default.

namespace eval flow {}

# --------------------------------------------------------------------------
# Files
# --------------------------------------------------------------------------

proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "flow: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "flow: $path is empty"
    }
    return $text
}

proc flow::number {text what} {
    if {![string is double -strict $text]} {
        error "flow: $what is not a number ($text)"
    }
    return $text
}

# --------------------------------------------------------------------------
# Detailed routing
# --------------------------------------------------------------------------

# Violations left at the end of detailed routing. Each iteration logs its
# count (DRT-0199), and the last one stands only if the router logged its
# end (DRT-0198) after it.
proc flow::route_violations {log} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$} $log]
    if {[llength $counts] == 0} {
        error "flow: the routing log has no violation count"
    }
    set last [lindex $counts end]
    if {![regexp {^\d+$} $last]} {
        error "flow: the last violation count is not a count ($last)"
    }
    set end [string last {[INFO DRT-0198] Complete detail routing.} $log]
    if {$end < 0 || $end < [string last {[INFO DRT-0199]} $log]} {
        error "flow: the routing log does not end its detailed routing"
    }
    return $last
}

# --------------------------------------------------------------------------
# Timing
# --------------------------------------------------------------------------

# The body of one section of the flow's metrics report, from its title
# line to the next ruled line.
proc flow::section {report title} {
    set lines [split $report \n]
    set start [lsearch -exact $lines $title]
    if {$start < 0} {
        error "flow: the report has no section '$title'"
    }
    set body {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string match "=====*" $line]} {
            break
        }
        lappend body $line
    }
    return [join $body \n]
}

# Worst slack of the paths in one report_checks section. Each path group
# prints its worst path over every corner loaded, so the least of them is
# the section's worst.
proc flow::worst_path_slack {report title} {
    set body [flow::section $report $title]
    set slacks [regexp -all -inline -line {^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$} $body]
    if {[llength $slacks] == 0} {
        error "flow: '$title' reports no path slack"
    }
    set worst ""
    foreach {line slack} $slacks {
        flow::number $slack "a slack in '$title'"
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    set paths [regexp -all -line {^Startpoint: } $body]
    if {$paths != [llength $slacks] / 2} {
        error "flow: '$title' has $paths paths but [expr {[llength $slacks] / 2}] slacks"
    }
    return $worst
}

# Setup and hold slack in ns from the final report. Setup comes from
# report_worst_slack and must agree with the worst setup path.
proc flow::slacks {report} {
    set body [flow::section $report "finish report_worst_slack"]
    if {![regexp -line {^worst slack max (\S+)$} $body -> setup]} {
        error "flow: the final report has no worst setup slack"
    }
    flow::number $setup "the worst setup slack"
    set setup_path [flow::worst_path_slack $report "finish report_checks -path_delay max"]
    if {abs($setup - $setup_path) > 0.011} {
        error "flow: worst setup slack $setup disagrees with the worst path's $setup_path"
    }
    set hold [flow::worst_path_slack $report "finish report_checks -path_delay min"]
    return [list $setup $hold]
}

# Corners the final report's paths were timed at.
proc flow::corners {report} {
    set found {}
    foreach {line corner} [regexp -all -inline -line {^Corner: (\S+)$} $report] {
        if {$corner ni $found} {
            lappend found $corner
        }
    }
    return [lsort $found]
}

# --------------------------------------------------------------------------
# Electrical rules
# --------------------------------------------------------------------------

# Slew, capacitance and fanout violations of the final report, as a dict.
proc flow::limit_violations {report} {
    set counts [dict create]
    foreach {key label} {slew "max slew" capacitance "max cap" fanout "max fanout"} {
        if {![regexp -line "^$label violation count (\\S+)\$" $report -> count]} {
            error "flow: the final report has no $label violation count"
        }
        if {![regexp {^\d+$} $count]} {
            error "flow: the $label violation count is not a count ($count)"
        }
        dict set counts $key $count
    }
    return $counts
}
