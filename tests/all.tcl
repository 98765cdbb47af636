# ==========================================================================
# all.tcl  runs every tcltest suite in tests/
# ==========================================================================
# Each suite runs in its own tclsh. A suite that prints no totals line (it
# crashed or failed to load) counts as a failure, never as a skip.

set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
foreach suite [lsort [glob -directory $directory *.test]] {
    set name [file tail $suite]
    catch {exec [info nameofexecutable] $suite 2>@1} output
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        incr skipped $skip
        if {$total == 0} {
            puts "$name: ran no test"
            incr failed
        }
    } else {
        puts "$name: no totals line, counted as a failure"
        incr failed
    }
}
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
