# ==========================================================================
# startup_post.tcl  bias settling time after each supply ramp
# ==========================================================================
# t_bias_us is the time from the supply crossing 90 % until every bias
# quantity last enters +-5 % of its good value, taken from the copy on a
# steady supply; the worse of the two ramps is printed.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set vdd $env(SIGNOFF_VDD)

set good [measure::read_table [file join $directory startup_op.dat] 1]
set in_good [lindex [measure::column $good in_good] 0]
set ip_good [lindex [measure::column $good ip_good] 0]
set vcm_good [lindex [measure::column $good vcm_good] 0]

# a bias whose steady copy carries under half its 10 uA unit is dead
if {$in_good < 5e-6 || $ip_good < 5e-6} {
    puts "startup: the steady bias carries [format %.3g $in_good] A and [format %.3g $ip_good] A, not a running bias"
    exit 1
}

set table [measure::read_table [file join $directory startup.dat]]
set times [measure::column $table time]
set figures {}
foreach ramp {fast slow} {
    set supply [measure::column $table v(vdd$ramp)]
    set start [lindex [measure::crossings $times $supply [expr {0.9 * $vdd}] rise] 0]
    if {$start eq ""} {
        puts "startup: the $ramp ramp never reaches 90 % of vdd"
        exit 1
    }
    set worst 0.0
    foreach {column good} [list in_$ramp $in_good ip_$ramp $ip_good v(vcm$ramp) $vcm_good] {
        if {[catch {measure::settle_time $times [measure::column $table $column] $good 0.05 $start} settle]} {
            puts "startup: $ramp ramp, $column: $settle"
            exit 1
        }
        set worst [expr {max($worst, $settle)}]
    }
    puts "startup: $ramp ramp settles [format %.3f [expr {$worst * 1e6}]] us after 90 % of vdd"
    lappend figures $worst
}
lassign [measure::worst $figures] worst index
puts "t_bias_us = [format %.3f [expr {$worst * 1e6}]]"
