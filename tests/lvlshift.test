# ==========================================================================
# lvlshift.test  duty and delay of the shifted clocks on known records
# ==========================================================================
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lvlshift_post.tcl]

# ---- trapezoid clocks on a 0.25 ns grid
# A clock of the given period and duty, 1 ns edges, whose first rising
# edge starts at delay; its crossings at mid-swing lie 0.5 ns into each
# edge, so rise and fall edges sit at delay + 0.5 ns + k period and that
# plus duty times the period.
proc clock_value {time period duty delay low high} {
    set edge 1e-9
    set phase [expr {$time - $delay}]
    if {$phase < 0} {
        return $low
    }
    set phase [expr {fmod($phase, $period)}]
    set high_time [expr {$duty * $period}]
    if {$phase < $edge} {
        return [expr {$low + ($high - $low) * $phase / $edge}]
    } elseif {$phase < $high_time} {
        return $high
    } elseif {$phase < $high_time + $edge} {
        return [expr {$high - ($high - $low) * ($phase - $high_time) / $edge}]
    }
    return $low
}

proc grid {stop} {
    set times {}
    set count [expr {round($stop / 0.25e-9)}]
    for {set n 0} {$n <= $count} {incr n} {
        lappend times [expr {$n * 0.25e-9}]
    }
    return $times
}

proc clock {times period duty delay {high 3.3}} {
    set values {}
    foreach time $times {
        lappend values [clock_value $time $period $duty $delay 0.0 $high]
    }
    return $values
}

proc nano {seconds} {
    format %.3f [expr {$seconds * 1e9}]
}

# ---- duty
test duty-known "a 1 MHz clock at 30 % reads 30 % and 1 MHz" -body {
    set times [grid 6e-6]
    lassign [lvlshift::duty $times [clock $times 1e-6 0.3 100e-9] 1.65 1e-6] duty frequency
    list [format %.4f $duty] [format %.4g $frequency]
} -result {0.3000 1e+06}
test duty-high "a 5 MHz clock at 70 % reads 70 %, not its low share" -body {
    set times [grid 3e-6]
    lassign [lvlshift::duty $times [clock $times 200e-9 0.7 0.0 1.2] 0.6 1e-6] duty frequency
    list [format %.4f $duty] [format %.4g $frequency]
} -result {0.7000 5e+06}
test duty-flat "an output that does not toggle fails" -body {
    set times [grid 3e-6]
    lvlshift::duty $times [clock $times 200e-9 0.5 5e-6 1.2] 0.6 1e-6
} -returnCodes error -match glob -result "*does not toggle*"
test duty-short "two whole periods are too few" -body {
    set times [grid 3.2e-6]
    lvlshift::duty $times [clock $times 1e-6 0.5 0.0] 1.65 1e-6
} -returnCodes error -match glob -result "*fewer than 3 whole periods*"
test duty-garbled "a level that is not a number fails" -body {
    set times [grid 3e-6]
    lvlshift::duty $times [clock $times 200e-9 0.5 0.0 1.2] abc 1e-6
} -returnCodes error -match glob -result "*not a number*"

# ---- delay
test delay-known "rising 2 ns and falling 5 ns after the input" -body {
    set times [grid 3e-6]
    set input [clock $times 200e-9 0.5 0.0]
    set output [clock $times 200e-9 0.515 2e-9 1.2]
    lmap delay [lvlshift::delays $times $input 1.65 $output 0.6 1e-6] {nano $delay}
} -result {2.000 5.000}
test delay-order "rising 5 ns and falling 2 ns keep their places" -body {
    set times [grid 3e-6]
    set input [clock $times 200e-9 0.5 0.0]
    set output [clock $times 200e-9 0.485 5e-9 1.2]
    lmap delay [lvlshift::delays $times $input 1.65 $output 0.6 1e-6] {nano $delay}
} -result {5.000 2.000}
test delay-early "an output that crosses before its input reads a negative delay" -body {
    set times [grid 3e-6]
    set input [clock $times 200e-9 0.5 1e-9]
    set output [clock $times 200e-9 0.5 0.5e-9 1.2]
    lmap delay [lvlshift::delays $times $input 1.65 $output 0.6 1e-6] {nano $delay}
} -result {-0.500 -0.500}
test delay-inverted "an inverted output reads as half a period off" -body {
    set times [grid 3e-6]
    set input [clock $times 200e-9 0.5 0.0]
    set output [clock $times 200e-9 0.5 101e-9 1.2]
    lmap delay [lvlshift::delays $times $input 1.65 $output 0.6 1e-6] {expr {abs($delay) > 50e-9}}
} -result {1 1}
test delay-flat "an output with no edge fails" -body {
    set times [grid 3e-6]
    set input [clock $times 200e-9 0.5 0.0]
    lvlshift::delays $times $input 1.65 [clock $times 200e-9 0.5 5e-6 1.2] 0.6 1e-6
} -returnCodes error -match glob -result "*no rise edge*"

# ---- post script on written records
# Each record holds refb and fb at 50 % and the two shifted clocks at the
# given duties, 1 ns behind on their rising edges.
proc write_record {path period stop ref_duty vco_duty {vco_high 1.2}} {
    set times [grid $stop]
    set refb [clock $times $period 0.5 100e-9]
    set fb [clock $times $period 0.5 0.0]
    set clk_ref [clock $times $period $ref_duty 101e-9 1.2]
    set clk_vco [clock $times $period $vco_duty 1e-9 $vco_high]
    set channel [open $path w]
    puts $channel "time v(vdd) v(vddd) v(refb) v(fb) v(clk_ref) v(clk_vco)"
    foreach time $times a $refb b $fb c $clk_ref d $clk_vco {
        puts $channel "$time 3.3 1.2 $a $b $c $d"
    }
    close $channel
}

proc write_run {directory {vco_high 1.2}} {
    write_record [file join $directory lvlshift_1mhz.dat] 1e-6 6e-6 0.50 0.53 $vco_high
    write_record [file join $directory lvlshift_5mhz.dat] 200e-9 3e-6 0.46 0.51 $vco_high
}

proc run_post {directory} {
    global root
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $directory
    set ::env(SIGNOFF_VDD) 3.3
    set code [catch {exec [info nameofexecutable] [file join $root scripts lvlshift_post.tcl] 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return [list $code [lindex [regexp -inline {duty_error_pct = (\S+)} $output] 1] \
                [lindex [regexp -inline {delay_ns = (\S+)} $output] 1]]
}

test post-known "worst duty error 4 points at 5 MHz, worst delay 31 ns at 1 MHz" -setup {
    set directory [makeDirectory lvlshift_known]
    write_run $directory
} -body {
    run_post $directory
} -cleanup {
    removeDirectory lvlshift_known
} -result {0 4.000 31.000}
test post-missing "a missing record fails with no figure" -setup {
    set directory [makeDirectory lvlshift_missing]
    write_run $directory
    file delete [file join $directory lvlshift_5mhz.dat]
} -body {
    run_post $directory
} -cleanup {
    removeDirectory lvlshift_missing
} -result {1 {} {}}
test post-garbled "a garbled record fails with no figure" -setup {
    set directory [makeDirectory lvlshift_garbled]
    write_run $directory
    set path [file join $directory lvlshift_1mhz.dat]
    set channel [open $path a]
    puts $channel "6.1e-6 3.3 1.2 abc 0 0 0"
    close $channel
} -body {
    run_post $directory
} -cleanup {
    removeDirectory lvlshift_garbled
} -result {1 {} {}}
test post-flat "a master clock that never reaches vddd/2 fails with no figure" -setup {
    set directory [makeDirectory lvlshift_flat]
    write_run $directory 0.5
} -body {
    run_post $directory
} -cleanup {
    removeDirectory lvlshift_flat
} -result {1 {} {}}

cleanupTests
