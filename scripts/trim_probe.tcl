# ==========================================================================
# trim_probe.tcl  tester probe's move of the edge balance, trim samples
# ==========================================================================
# Each sample of a trim run is read again on the slave's path at the trim
# bench's own held lock, nodesets and header, at every code, with and
# without the tester's probe on the outputs. The probe's 1 Mohm reaches
# ground through 1 F here, so the operating point is the trim bench's own.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here spice.tcl]
source [file join $here slave.tcl]
source [file join $here trim_pick.tcl]

set vdd       [spice::environment SIGNOFF_VDD]
set directory [spice::environment SIGNOFF_DIR]
spice::environment SIGNOFF_NETLIST
set target_db -0.24

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

if {[llength $argv] != 1} {
    puts "trim_probe: usage: trim_probe.tcl TRIM_RUN_FOLDER"
    exit 1
}
set samples [lsort -dictionary [glob -nocomplain -directory [file join [lindex $argv 0] spec trim] tt_sample_*]]
if {[llength $samples] == 0} {
    puts "trim_probe: no samples under [lindex $argv 0]"
    exit 1
}

set worst_offset ""
set failures 0
foreach sample $samples {
    set name [file tail $sample]
    set bench_log [read_file [file join $sample command.log]]
    if {![regexp -line {^code = (\d+)\s*$} $bench_log -> bench_code]} {
        puts "trim_probe: $name: the trim bench printed no code"
        exit 1
    }
    # the slave deck that the trim bench's figures came from
    set slave_deck [file join $sample trim_slave_offset.sp]
    if {![file exists $slave_deck]} {
        set slave_deck [file join $sample trim_slave.sp]
    }
    set deck [read_file $slave_deck]
    if {![regexp -line {^vhold\s+vctl\s+0\s+dc\s+(\S+)\s*$} $deck -> vctl]
        || ![regexp -line {^\.nodeset .*$} $deck nodeset]} {
        puts "trim_probe: $name: no held vctl or nodesets in $slave_deck"
        exit 1
    }

    set env(SIGNOFF_HEADER) [file join $sample header.spice]
    set body [slave::body $vctl $vdd 8]
    append body {
cprobep    outp 0 0.1p
cproben    outn 0 0.1p
rprobep    outp probep 1meg
rproben    outn proben 1meg
cblockp    probep 0 1
cblockn    proben 0 1
}
    append body "$nodeset\n.save v(outp) v(outn) v(inpsrc) v(innsrc)\n.control\noption numdgt=9\n"
    foreach probe {on off} {
        if {$probe eq "off"} {
            append body "alter cprobep 1e-21\nalter cproben 1e-21\nalter rprobep 1e15\nalter rproben 1e15\n"
        }
        for {set code 0} {$code < 16} {incr code} {
            foreach bit {0 1 2 3} {
                append body "alter vtrim$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
            }
            append body [string map [list @CODE@ $code @PROBE@ $probe] {
ac lin 3 1.488meg 2.688meg
let gain = db((v(outp) - v(outn)) / (v(inpsrc) - v(innsrc)))
meas ac g_low find gain at = 1.488meg
meas ac g_high find gain at = 2.688meg
echo "proberow @PROBE@ @CODE@ $&g_low $&g_high"
destroy all
}]
        }
    }
    append body ".endc\n"
    spice::run probe_$name "trim_probe: edges with and without the probe" $body {bpf}

    set balance [dict create]
    foreach line [split [read_file [file join $directory probe_$name.log]] \n] {
        if {[regexp {^proberow\s+(on|off)\s+(\d+)\s+(\S+)\s+(\S+)\s*$} $line -> probe code low high]} {
            dict set balance $probe $code [list $code $low $high]
        }
    }
    foreach probe {on off} {
        if {![dict exists $balance $probe] || [dict size [dict get $balance $probe]] != 16} {
            puts "trim_probe: $name: not every code read with the probe $probe"
            exit 1
        }
    }
    # Picks by trim::pick: without the probe (the trim bench's rule), with
    # it against a balance of 0 dB, and with it against the target (a row
    # moved by the target reads as balanced there).
    set reference [lindex [dict get $balance off 8] 1]
    set rows_off [dict values [dict get $balance off]]
    set rows_on [dict values [dict get $balance on]]
    set rows_target {}
    foreach row $rows_on {
        lassign $row code low high
        lappend rows_target [list $code $low [expr {$high - $target_db}]]
    }
    set pick_off [trim::pick $rows_off $reference]
    set pick_on [trim::pick $rows_on $reference]
    set pick_target [trim::pick $rows_target $reference]
    lassign [dict get $balance on $bench_code] - low_on high_on
    lassign [dict get $balance off $bench_code] - low_off high_off
    set offset [expr {($high_on - $low_on) - ($high_off - $low_off)}]
    if {$worst_offset eq "" || abs($offset - $target_db) > abs($worst_offset - $target_db)} {
        set worst_offset $offset
    }
    puts [format "trim_probe: %-12s vctl %s V, bench code %2d, probe moves its balance %+.4f dB,\
                  picks %2d without the probe, %2d with it, %2d with it against the target" \
              $name $vctl $bench_code $offset $pick_off $pick_on $pick_target]
    if {$pick_off != $bench_code || $pick_target != $bench_code} {
        incr failures
    }
}
puts "probe_offset_worst_db = [format %.4f $worst_offset]"
puts "probe_pick_failures = $failures"
