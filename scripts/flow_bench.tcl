# ==========================================================================
# flow_bench.tcl  selftest through the stock flow, routing and timing
# ==========================================================================
# Runs in $SIGNOFF_DIR, or in the folder given as the first argument.
# The flow stops after its final report. Its `make lvs` fails as installed,
# so it is never run here, and signoff's own checks stand in for it.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here flow.tcl]

proc fail {message} {
    puts "flow: $message"
    exit 1
}

# ---- run folder
if {[llength $argv] > 1} {
    fail "usage: tclsh scripts/flow_bench.tcl ?run folder?"
} elseif {[llength $argv] == 1} {
    set directory [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set directory [file normalize $env(SIGNOFF_DIR)]
} else {
    fail "no run folder: set SIGNOFF_DIR or give one"
}
if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold the flow's Makefile"
}
set flow_home [file normalize $env(FLOW_HOME)]

# The tree's build folder is where sign-off runs its benches, so only the
# sources and the flow's own folder are refused.
proc inside {directory tree} {
    return [expr {$directory eq $tree || [string first "$tree/" "$directory/"] == 0}]
}
foreach tree [list $root $flow_home] {
    if {[inside $directory $tree] && ![inside $directory [file join $root build]]} {
        fail "the run folder $directory lies inside $tree"
    }
}
file mkdir $directory

# A report left by an earlier run must never be read as this run's.
foreach folder {logs objects reports results} {
    file delete -force [file join $directory $folder]
}

# ---- stock flow
set platform ihp-sg13g2
set design   selftest
set logs     [file join $directory logs $platform $design base]
set reports  [file join $directory reports $platform $design base]
set flow_log [file join $directory flow.log]

cd $directory
set started [clock seconds]
set status [catch {
    exec make -f [file join $flow_home Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$directory FLOW_VARIANT=base \
        [file join $logs 6_report.log] >& $flow_log
} message]
puts "flow: make took [expr {[clock seconds] - $started}] s, log in $flow_log"
if {$status} {
    set channel [open $flow_log r]
    set lines [split [read $channel] \n]
    close $channel
    puts [join [lrange $lines end-25 end] \n]
    fail "the stock flow failed: [lindex [split $message \n] 0]"
}

# ---- figures
if {[catch {
    set violations [flow::route_violations [flow::read_text [file join $logs 5_2_route.log]]]
    set report [flow::read_text [file join $reports 6_finish.rpt]]
    set corners [flow::corners $report]
    if {$corners ne {fast slow}} {
        error "flow: the final report times corners {$corners}, not {fast slow}"
    }
    lassign [flow::slacks $report] setup hold
    set limits [flow::limit_violations $report]
    set final_log [flow::read_text [file join $logs 6_report.log]]
    if {![regexp -line {^Design area (\S+) um\^2 (\S+)% utilization\.$} $final_log -> area use]} {
        error "flow: the final log has no design area"
    }
} message]} {
    puts $message
    exit 1
}

puts "flow: design area $area um2, $use % of the core, corners [join $corners { and }]"
puts "flow: limit violations, [join [lmap {key count} $limits {list $key $count}] {, }]"
puts "route_violations = $violations"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
