# ==========================================================================
# logic.tcl  self-test counter's bench around the model and reset test
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable f_ref 2.0e6

    # Scenarios of tb/selftest_tb.sv: the model's stimulus and overrides,
    # the master's offset when it runs free, the run's end and its cases.
    # The locked run ends by itself at 3.79 ms.
    variable scenarios {
        locked {
            stimulus {}
            offset   {}
            until_us 4000
            cases    {flag_after_lock count_w16 reset_read window_change count_w1024
                      two_reads master_stop scan_word}
        }
        reference_stop {
            stimulus {ref_gap {110e-6 1.0}}
            offset   {}
            until_us 200
            cases    {reference_stop scan_word}
        }
        slip {
            stimulus {}
            offset   -0.02
            until_us 300
            cases    {slip scan_word}
        }
        offset {
            stimulus {}
            offset   0.05
            until_us 200
            cases    {offset scan_word}
        }
    }
}

# --------------------------------------------------------------------------
# Master off frequency
# --------------------------------------------------------------------------

# Linear look-up continued along the end segments, as the model's own.
proc logic::interpolate {xs ys x} {
    set last [expr {[llength $xs] - 1}]
    set i 0
    while {$i < $last - 1 && [lindex $xs [expr {$i + 1}]] < $x} {
        incr i
    }
    set x0 [lindex $xs $i]
    set x1 [lindex $xs [expr {$i + 1}]]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys [expr {$i + 1}]]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# The master's frequency at a held control voltage: Gm / (2 pi C).
proc logic::master_frequency {params vctl} {
    set current [logic::interpolate [dict get $params mirror_vctl] [dict get $params mirror_ivco] $vctl]
    set gm [logic::interpolate [dict get $params ota_itail] [dict get $params ota_gm] $current]
    if {$gm < 0.0} {
        set gm 0.0
    }
    return [expr {$gm / (2.0 * 3.141592653589793 * [dict get $params c_master])}]
}

# Control voltage that runs the master at frequency, by bisection over the
# mirror table; the frequency rises with it.
proc logic::master_control {params frequency} {
    measure::numbers [list $frequency] "master frequency"
    set low [lindex [dict get $params mirror_vctl] 0]
    set high [lindex [dict get $params mirror_vctl] end]
    set f_low [logic::master_frequency $params $low]
    set f_high [logic::master_frequency $params $high]
    if {$frequency < $f_low || $frequency > $f_high} {
        error "logic: the master spans [format %.4g $f_low] to [format %.4g $f_high] Hz, not $frequency Hz"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[logic::master_frequency $params $middle] < $frequency} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# --------------------------------------------------------------------------
# Icarus
# --------------------------------------------------------------------------

proc logic::compile {top sources image} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "logic: Icarus ($tool) is not installed"
        }
    }
    foreach source $sources {
        if {![file readable $source]} {
            error "logic: no source $source"
        }
    }
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$sources 2>@1} output]} {
        error "logic: iverilog failed on $top: $output"
    }
    return $image
}

proc logic::simulate {image arguments} {
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        error "logic: vvp failed: $output"
    }
    if {[regexp -line {^(FATAL|ERROR|VVP ERROR|.*error:).*$} $output line]} {
        error "logic: the simulation stopped: $line"
    }
    return $output
}

# --------------------------------------------------------------------------
# Logs
# --------------------------------------------------------------------------

# Case lines and the failure count of one bench run. Every expected case
# must appear once, and the count must equal the FAIL lines.
proc logic::cases {output expected} {
    set lines {}
    set seen [dict create]
    set failed 0
    set failures ""
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^(PASS|FAIL) (\w+): (.*)$} $line -> verdict name text]} {
            if {[dict exists $seen $name]} {
                error "logic: case $name printed twice"
            }
            if {$name ni $expected} {
                error "logic: unexpected case $name"
            }
            dict set seen $name $verdict
            lappend lines $line
            if {$verdict eq "FAIL"} {
                incr failed
            }
        } elseif {[regexp {^failures\s*=\s*(.*)$} $line -> value]} {
            if {$failures ne ""} {
                error "logic: two failure counts"
            }
            if {![string is integer -strict $value] || $value < 0} {
                error "logic: failure count '$value' is not a count"
            }
            set failures $value
        }
    }
    foreach name $expected {
        if {![dict exists $seen $name]} {
            error "logic: case $name is missing"
        }
    }
    if {$failures eq ""} {
        error "logic: the bench printed no failure count"
    }
    if {$failures != $failed} {
        error "logic: the bench counts $failures failures, its cases $failed"
    }
    return [dict create failures $failures lines $lines]
}

proc logic::x_outputs {output} {
    set found [regexp -all -inline -line {^\s*x_outputs\s*=\s*(.*)$} $output]
    if {[llength $found] == 0} {
        error "logic: the reset test printed no x_outputs"
    }
    if {[llength $found] > 2} {
        error "logic: the reset test printed x_outputs twice"
    }
    set value [string trim [lindex $found 1]]
    if {![string is integer -strict $value] || $value < 0} {
        error "logic: x_outputs '$value' is not a count"
    }
    return $value
}

# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

proc logic::bench_sources {} {
    variable root
    set sources [list [file join $root model model_params.sv]]
    foreach source [lsort [glob -directory [file join $root model] *.sv]] {
        if {[file tail $source] ne "model_params.sv"} {
            lappend sources $source
        }
    }
    lappend sources {*}[lsort [glob -directory [file join $root rtl] *.sv]]
    lappend sources [file join $root tb selftest_tb.sv]
    return $sources
}

# One scenario of the bench; returns its failures and case lines.
proc logic::scenario {image params name directory} {
    variable scenarios
    variable f_ref
    if {![dict exists $scenarios $name]} {
        error "logic: unknown scenario $name"
    }
    set scenario [dict get $scenarios $name]
    set until [dict get $scenario until_us]
    set offset [dict get $scenario offset]

    # A free-running master has its pump off and its control held at the
    # preset. The preset is held for 20 us, so that the control reaches it
    # before it is released.
    set overrides {}
    set arguments [list +scenario=$name +until_us=$until +full_length]
    if {$offset ne ""} {
        set vctl [logic::master_control $params [expr {$f_ref * (1.0 + $offset)}]]
        set overrides [list icp_up 0 icp_dn 0 preset_v $vctl preset_time 20e-6]
        lappend arguments +offset=$offset
    }
    set params [model::merged $params $overrides]

    set settings [dict merge $model::stimulus_defaults [dict get $scenario stimulus]]
    set gap [dict get $settings ref_gap]
    if {[llength $gap] == 0} {
        set gap {0 0}
    }
    set input [file join $directory $name.in]
    model::write_input $input $params [list \
        ramp           [dict get $settings ramp] \
        ref_start      [dict get $settings ref_start] \
        ref_gap_start  [lindex $gap 0] \
        ref_gap_length [lindex $gap 1] \
        code           [dict get $settings code] \
        length         [expr {($until + 100.0) * 1e-6}] \
        slave_scale    [dict get $settings slave_scale] \
        slave_only     0 \
        hold_vctl      0]

    # the bench reads no record, so the model writes none
    lappend arguments +input=$input +record=/dev/null +ref_edges=/dev/null +fb_edges=/dev/null
    set output [logic::simulate $image $arguments]
    return [logic::cases $output [dict get $scenario cases]]
}

# Every scenario at one parameter set
proc logic::bench {params directory} {
    variable scenarios
    file mkdir $directory
    set image [logic::compile selftest_tb [logic::bench_sources] [file join $directory selftest_tb.vvp]]
    set failures 0
    set lines {}
    foreach name [dict keys $scenarios] {
        set result [logic::scenario $image $params $name $directory]
        incr failures [dict get $result failures]
        foreach line [dict get $result lines] {
            lappend lines [format "%-15s %s" $name $line]
        }
    }
    return [dict create failures $failures lines $lines]
}

# The reset test on the RTL in rtl_directory
proc logic::reset_test {rtl_directory directory} {
    variable root
    file mkdir $directory
    set sources [lsort [glob -nocomplain -directory $rtl_directory *.sv]]
    if {[llength $sources] == 0} {
        error "logic: no RTL in $rtl_directory"
    }
    lappend sources [file join $root tb selftest_reset_tb.sv]
    set image [logic::compile selftest_reset_tb $sources [file join $directory selftest_reset_tb.vvp]]
    set output [logic::simulate $image {}]
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^(scan_out after reset|first read|read six)} $line]} {
            lappend lines $line
        }
    }
    return [dict create x_outputs [logic::x_outputs $output] lines $lines]
}
