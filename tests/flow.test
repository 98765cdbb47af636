# ==========================================================================
# flow.test  routing and timing figures of the flow bench
# ==========================================================================
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow.tcl]

# ---- synthetic logs and reports
proc route_log {args} {
    set text "\[INFO DRT-0195\] Start 0th optimization iteration.\n"
    foreach count $args {
        append text "    Completing 100% with $count violations.\n"
        append text "\[INFO DRT-0199\]   Number of violations = $count.\n"
        append text "\[INFO DRT-0267\] cpu time = 00:00:07, elapsed time = 00:00:07\n"
    }
    append text "\[INFO DRT-0198\] Complete detail routing.\nTotal wire length = 11757 um.\n"
    return $text
}

proc path {group corner slack} {
    set verdict [expr {$slack < 0 ? "VIOLATED" : "MET"}]
    return "Startpoint: a (rising edge-triggered flip-flop clocked by $group)
Endpoint: b (rising edge-triggered flip-flop clocked by $group)
Path Group: $group
Path Type: x
Corner: $corner

                                100.06   data required time
-----------------------------------------------------------------------------
[format %38.2f $slack]   slack ($verdict)

"
}

proc section {title body} {
    return "\n==========================================================================\n$title\n--------------------------------------------------------------------------\n$body\n"
}

proc final_report {worst max_paths min_paths} {
    set text [section "finish report_tns" "tns max 0.00"]
    append text [section "finish report_worst_slack" "worst slack max $worst"]
    set body ""
    foreach {group corner slack} $min_paths { append body [path $group $corner $slack] }
    append text [section "finish report_checks -path_delay min" $body]
    set body ""
    foreach {group corner slack} $max_paths { append body [path $group $corner $slack] }
    append text [section "finish report_checks -path_delay max" $body]
    append text [section "finish report_checks -unconstrained" [path clk_ref slow -3.00]]
    return $text
}

# ---- routing violations
test route-clean "the last iteration's count, zero" -body {
    flow::route_violations [route_log 120 18 7 0]
} -result 0
test route-left "violations left at the end are counted, not the first iteration's" -body {
    flow::route_violations [route_log 120 18 7]
} -result 7
test route-none "a log without a count fails" -body {
    flow::route_violations "\[INFO DRT-0198\] Complete detail routing.\n"
} -returnCodes error -match glob -result "*no violation count*"
test route-unfinished "a log cut before the end of routing fails" -body {
    flow::route_violations [string map {"Complete detail routing." ""} [route_log 120 0]]
} -returnCodes error -match glob -result "*does not end*"
test route-garbled "a garbled count fails" -body {
    flow::route_violations [string map {"= 0." "= n/a."} [route_log 12 0]]
} -returnCodes error -match glob -result "*not a count*"

# ---- timing
test slack-known "setup and hold from a known report" -body {
    flow::slacks [final_report 59.73 {clk_ref slow 59.73 scan_clk slow 78.86} \
                                    {clk_ref fast 0.18 clk_vco fast 0.11}]
} -result {59.73 0.11}
test slack-hold-order "the worst hold is picked in either order" -body {
    list [lindex [flow::slacks [final_report 5.00 {a slow 5.00} {a fast 0.30 b slow 0.12}]] 1] \
         [lindex [flow::slacks [final_report 5.00 {a slow 5.00} {b slow 0.12 a fast 0.30}]] 1]
} -result {0.12 0.12}
test slack-setup-order "the worst setup path is found in either order" -body {
    list [flow::worst_path_slack [final_report 2.50 {a slow 2.50 b slow 9.75} {a fast 1.0}] \
              "finish report_checks -path_delay max"] \
         [flow::worst_path_slack [final_report 2.50 {b slow 9.75 a slow 2.50} {a fast 1.0}] \
              "finish report_checks -path_delay max"]
} -result {2.50 2.50}
test slack-negative "a violated hold keeps its sign" -body {
    lindex [flow::slacks [final_report 4.00 {a slow 4.00} {a fast 0.20 b fast -0.35}]] 1
} -result -0.35
test slack-unconstrained "paths outside the min and max sections are not read" -body {
    lindex [flow::slacks [final_report 4.00 {a slow 4.00} {a fast 0.20}]] 1
} -result 0.20
test slack-disagree "a worst setup slack unlike the worst path fails" -body {
    flow::slacks [final_report 8.00 {a slow 4.00} {a fast 0.20}]
} -returnCodes error -match glob -result "*disagrees*"
test slack-no-section "a report without the hold section fails" -body {
    set text [final_report 4.00 {a slow 4.00} {a fast 0.20}]
    flow::slacks [string map {"report_checks -path_delay min" "report_checks -path_delay mid"} $text]
} -returnCodes error -match glob -result "*no section*"
test slack-no-path "a hold section without a path fails" -body {
    flow::slacks [final_report 4.00 {a slow 4.00} {}]
} -returnCodes error -match glob -result "*no path slack*"
test slack-garbled "a garbled slack fails" -body {
    set text [final_report 4.00 {a slow 4.00} {a fast 0.20}]
    flow::slacks [string map {"0.20   slack" "0.2x   slack"} $text]
} -returnCodes error -match glob -result "*not a number*"
test slack-lost-line "a path whose slack line is missing fails" -body {
    set text [final_report 4.00 {a slow 4.00} {a fast 0.20 b fast 0.40}]
    flow::slacks [string map {"0.40   slack (MET)" ""} $text]
} -returnCodes error -match glob -result "*2 paths but 1 slacks*"
test slack-no-worst "a report without report_worst_slack's line fails" -body {
    set text [final_report 4.00 {a slow 4.00} {a fast 0.20}]
    flow::slacks [string map {"worst slack max" "worst slack"} $text]
} -returnCodes error -match glob -result "*no worst setup slack*"
test corners "both corners are named" -body {
    flow::corners [final_report 4.00 {a slow 4.00} {a fast 0.20}]
} -result {fast slow}

# ---- electrical rules
proc limits_report {slew cap fanout} {
    return "[section {finish max_slew_violation_count} "max slew violation count $slew"][section {finish max_fanout_violation_count} "max fanout violation count $fanout"][section {finish max_cap_violation_count} "max cap violation count $cap"]"
}
test limits-known "each count lands under its own name" -body {
    flow::limit_violations [limits_report 0 2 1]
} -result {slew 0 capacitance 2 fanout 1}
test limits-missing "a report without the fanout count fails" -body {
    flow::limit_violations [string map {"max fanout violation" "fanout"} [limits_report 0 0 0]]
} -returnCodes error -match glob -result "*no max fanout violation count*"
test limits-garbled "a garbled count fails" -body {
    flow::limit_violations [limits_report 0 -1 0]
} -returnCodes error -match glob -result "*not a count*"

# ---- files
test file-missing "a missing report fails" -body {
    flow::read_text [file join [temporaryDirectory] no_such_report.rpt]
} -returnCodes error -match glob -result "*no file*"
test file-empty "an empty report fails" -body {
    set path [makeFile "" empty.rpt]
    flow::read_text $path
} -returnCodes error -match glob -result "*empty*"

cleanupTests
