# ==========================================================================
# lvlshift_post.tcl  duty error and delay of the shifted clocks
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] lvlshift.tcl]

namespace eval lvlshift {
    variable records {1 lvlshift_1mhz.dat 5 lvlshift_5mhz.dat}
    variable clocks  {clk_ref refb clk_vco fb}
    variable start   1e-6
}

# Level of a supply column, which must hold one value through the record
proc lvlshift::supply {table name} {
    set values [measure::column $table $name]
    measure::numbers $values $name
    set level [lindex $values 0]
    foreach value $values {
        if {abs($value - $level) > 1e-3} {
            error "lvlshift: $name moves from $level to $value V"
        }
    }
    if {$level <= 0} {
        error "lvlshift: $name is $level V"
    }
    return $level
}

proc lvlshift::main {} {
    variable records
    variable clocks
    variable start
    lassign [measure::post_environment lvlshift_post] directory vdd

    set duty_errors {}
    set delays {}
    foreach {megahertz file} $records {
        set table [measure::read_table [file join $directory $file]]
        set times [measure::column $table time]
        set input_level [expr {[lvlshift::supply $table v(vdd)] / 2.0}]
        set output_level [expr {[lvlshift::supply $table v(vddd)] / 2.0}]
        if {abs(2.0 * $input_level - $vdd) > 1e-3} {
            error "lvlshift: $file runs at vdd [expr {2.0 * $input_level}] V, the corner at $vdd V"
        }

        foreach {clock source} $clocks {
            set output [measure::column $table v($clock)]
            set input [measure::column $table v($source)]
            lassign [lvlshift::duty $times $output $output_level $start] duty frequency
            if {abs($frequency / ($megahertz * 1e6) - 1.0) > 0.01} {
                error "lvlshift: $clock in $file runs at [format %.4g $frequency] Hz, not $megahertz MHz"
            }
            lassign [lvlshift::duty $times $input $input_level $start] source_duty
            lassign [lvlshift::delays $times $input $input_level $output $output_level $start] rise fall
            puts [format "lvlshift: %s at %d MHz: duty %.3f %% (%s %.3f %%), delay %.3f ns rising, %.3f ns falling" \
                      $clock $megahertz [expr {100.0 * $duty}] $source [expr {100.0 * $source_duty}] \
                      [expr {$rise * 1e9}] [expr {$fall * 1e9}]]
            lappend duty_errors [expr {abs(100.0 * $duty - 50.0)}]
            lappend delays $rise $fall
        }
    }

    puts [format "duty_error_pct = %.3f" [lindex [measure::worst $duty_errors] 0]]
    puts [format "delay_ns = %.3f" [expr {1e9 * [lindex [measure::worst $delays] 0]}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {lvlshift::main} message]} {
        puts stderr "lvlshift_post: $message"
        exit 1
    }
}
