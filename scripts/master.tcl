# ==========================================================================
# master.tcl  master frequency from limiter edges, amplitude checked
# ==========================================================================
# Injected noise alone toggles the limiter of a dead master, so a frequency
# is read only where the master's differential peak in the same window is
# at least least_amplitude.

namespace eval master {
    variable least_amplitude 0.1
    variable least_edges 5
}

# Returns {frequency amplitude} over [start, stop]: frequency from the
# limiter's rising edges through level, empty for a dead master or too few
# edges; amplitude is the differential peak (half peak to peak).
proc master::frequency {times limiter differential level start stop} {
    variable least_amplitude
    variable least_edges
    set amplitude [measure::peak_amplitude $times $differential $start $stop]
    if {$amplitude < $least_amplitude} {
        return [list "" $amplitude]
    }
    set edges {}
    foreach edge [measure::crossings $times $limiter $level rise] {
        if {$edge >= $start && $edge <= $stop} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < $least_edges} {
        return [list "" $amplitude]
    }
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    return [list [expr {([llength $edges] - 1) / $span}] $amplitude]
}
