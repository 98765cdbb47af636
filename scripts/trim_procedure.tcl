# ==========================================================================
# trim_procedure.tcl  production trim of one mismatch sample, transistors
# ==========================================================================
# The decks include the sample's header from a trim run's folder in place
# of this run's own, since sign-off cannot run one sample of its draw
# alone. The trim bench's code for the sample is read from that folder
# when its netlist is this run's, and otherwise the trim bench runs here on
# the same header, beside the procedure's own search and transient.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here spice.tcl]
source [file join $here trim_pick.tcl]
source [file join $here trim_release.tcl]
source [file join $here search.tcl]
source [file join $here trim_tester.tcl]

set vdd       [spice::environment SIGNOFF_VDD]
set directory [spice::environment SIGNOFF_DIR]
set netlist   [spice::environment SIGNOFF_NETLIST]
set started   [clock seconds]

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---- lock transient, as in the trim bench
set measured    {4.5e-6 7.1e-6}
set align       7.4e-6
set release     8.5e-6
set step_limit  0.1
set mid_code    8

# ---- tester
set tone_low    1.488e6
set tone_high   2.688e6
set tone_peak   25e-3
set tones_on    16e-6
set first       20e-6
set window      6.72e-6
set settle      3.0e-6
set edge_delay  20e-9
set edge        10e-9
set readings    5
# The probe's 0.1 pF moves the balance of a centred slave by this much,
# -0.232 to -0.242 dB at codes 8 and 9 of the ten tt samples (run TP2).
set target_db   -0.24

# ==========================================================================
# Sample
# ==========================================================================
if {[llength $argv] != 1} {
    puts "trim_procedure: usage: trim_procedure.tcl TRIM_SAMPLE_FOLDER"
    exit 1
}
set sample [file normalize [lindex $argv 0]]
set sample_header [file join $sample header.spice]
foreach path [list $sample_header [file join $sample command.log]] {
    if {![file exists $path]} {
        puts "trim_procedure: no $path"
        exit 1
    }
}
set differs [tester::header_differs [read_file $sample_header] [read_file [spice::environment SIGNOFF_HEADER]]]
if {$differs ne ""} {
    puts "trim_procedure: the sample's header is not this corner's: $differs"
    exit 1
}
if {![regexp -line {^\.option seed=(\d+)} [read_file $sample_header] -> seed]} {
    puts "trim_procedure: the sample's header sets no seed"
    exit 1
}
puts "trim_procedure: sample of $sample (seed $seed)"
set env(SIGNOFF_HEADER) $sample_header

# ---- the trim bench's code for the same sample and netlist
set sample_netlist [file join $sample cells.spice]
set bench ""
if {[file exists $sample_netlist] && [tester::same_netlist [read_file $sample_netlist] [read_file $netlist]]} {
    set bench_log [read_file [file join $sample command.log]]
    puts "trim_procedure: the trim run's netlist is this run's, its code is read from $sample"
} else {
    set bench_directory [file join $directory trim_bench]
    file mkdir $bench_directory
    set env(SIGNOFF_DIR) $bench_directory
    set bench [open "|tclsh [file join $here trim_bench.tcl] 2>@1" r]
    set env(SIGNOFF_DIR) $directory
    puts "trim_procedure: the trim run's netlist differs from this run's, the trim bench runs in $bench_directory"
}

# ==========================================================================
# 2 MHz point of this sample's master, as in the trim bench
# ==========================================================================
lassign [trim::master_point procedure trim_procedure] lock slope

# ==========================================================================
# Whole circuit: lock, tones, and the codes of the tester's search
# ==========================================================================
set period [expr {$window + $settle}]
set stop [expr {$first + ($readings - 1) * $period + $window}]
set mid_bits {}
foreach bit {0 1 2 3} {
    lappend mid_bits [expr {($mid_code >> $bit) & 1 ? $vdd : 0}]
}
set body [string map [list @LOCK@ $lock @PINS@ [spice::test_pins]] {
xdut       vdd 0 ref inp inn outp outn vcm t0 t1 t2 t3
+          vddd rst_n scan_clk scan_en scan_in scan_out  ometune
vvdd       vdd 0 pwl(0 0 2u {vdd})
vref       refsrc 0 pulse(0 {vdd} 2u 5n 5n 245n 500n)
rref       refsrc ref 1k
rhold      hold xdut.vctl 1m
rholdz     hold xdut.xloop.xlf.z 1m
vhold      hold 0 dc @LOCK@
@PINS@}]
append body [string map [list @PEAK@ $tone_peak @LOW@ $tone_low @HIGH@ $tone_high @ON@ $tones_on \
                             @B0@ [lindex $mid_bits 0] @B1@ [lindex $mid_bits 1] \
                             @B2@ [lindex $mid_bits 2] @B3@ [lindex $mid_bits 3]] {
* ---- tester: two tones in antiphase, 1 kohm a side
vlowp      lowp   0      sin(1.2  @PEAK@ @LOW@  @ON@)
vhighp     inpsrc lowp   sin(0    @PEAK@ @HIGH@ @ON@)
vlown      lown   0      sin(1.2 -@PEAK@ @LOW@  @ON@)
vhighn     innsrc lown   sin(0   -@PEAK@ @HIGH@ @ON@)
rinp       inpsrc inp 1k
rinn       innsrc inn 1k

* ---- next stage's input and the tester's active probe
cloadp     outp 0 0.5p
cloadn     outn 0 0.5p
cprobep    outp 0 0.1p
cproben    outn 0 0.1p
rprobep    outp 0 1meg
rproben    outn 0 1meg

* ---- trim pins, 10 ns edges through 1 kohm
vtrim0     t0src 0 pulse(@B0@ @B0@ 1 10n 10n 1 2)
vtrim1     t1src 0 pulse(@B1@ @B1@ 1 10n 10n 1 2)
vtrim2     t2src 0 pulse(@B2@ @B2@ 1 10n 10n 1 2)
vtrim3     t3src 0 pulse(@B3@ @B3@ 1 10n 10n 1 2)
rt0        t0src t0 1k
rt1        t1src t1 1k
rt2        t2src t2 1k
rt3        t3src t3 1k
}]
set stops ""
for {set index 0} {$index < $readings} {incr index} {
    append stops "stop when time = [expr {$first + $index * $period + $window}]\n"
}
set map [list @FROM@ [lindex $measured 0] @TO@ [lindex $measured 1] \
              @ALIGN@ $align @RELEASE@ $release @STOP@ $stop @VDD@ $vdd \
              @LEVEL@ [expr {$vdd / 2.0}] @LOCK@ $lock @SLOPE@ $slope \
              @LIMIT@ $step_limit @STOPS@ $stops @FIRST@ $first \
              @WINDOW@ $window @PERIOD@ $period @DELAY@ $edge_delay @EDGE@ $edge \
              @LOWHZ@ $tone_low @HIGHHZ@ $tone_high @TARGET@ $target_db @MID@ $mid_code]
append body [string map $map [string map [list @HANDOVER@ [trim::release_steps]] {
* seeded stand-in for the master's device noise, sized as in the lock bench
inoise_ap  0 xdut.xvco.ap dc 0 trrandom(2 10n 0 20n 0)
inoise_an  0 xdut.xvco.an dc 0 trrandom(2 10n 0 20n 0)
inoise_op  0 xdut.vcop    dc 0 trrandom(2 10n 0 20n 0)
inoise_on  0 xdut.vcon    dc 0 trrandom(2 10n 0 20n 0)
.option method=trap
.save v(refsrc) v(xdut.xloop.refb) v(xdut.xloop.fb) v(xdut.vctl) v(xdut.xloop.xlf.z)
+     v(outp) v(outn) v(inpsrc) v(innsrc) v(t0) v(t1) v(t2) v(t3)
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* the counter's bridges would otherwise cut trtol to 1 for every analog step
set xtrtol = 7
stop when time = @TO@
stop when time = @ALIGN@
stop when time = @RELEASE@
@STOPS@
* steps of 2 ns at most, as in the lock bench, across the limiter edges
tran 5n @STOP@ 0 2n

@HANDOVER@

* ---- tester's search, one window a code
* Each window's tones are read by a Hann window over ten periods of the
* lower tone. A higher code lowers the balance, so a trial keeps its bit
* while the balance is at or above the target.
let reading = 0
let applied = @MID@
let trial = @MID@
let result = 0
let weight = @MID@
let phase = 0
while phase < 2
  let window_end = @FIRST@ + reading * @PERIOD@ + @WINDOW@
  let window_start = window_end - @WINDOW@
  let vd = v(outp) - v(outn)
  let hann = 0.5 - 0.5 * cos(2 * pi * (time - window_start) / @WINDOW@)
  let low_c = vd * hann * cos(2 * pi * @LOWHZ@ * time)
  let low_s = vd * hann * sin(2 * pi * @LOWHZ@ * time)
  let high_c = vd * hann * cos(2 * pi * @HIGHHZ@ * time)
  let high_s = vd * hann * sin(2 * pi * @HIGHHZ@ * time)
  meas tran low_ci integ low_c from = $&window_start to = $&window_end
  meas tran low_si integ low_s from = $&window_start to = $&window_end
  meas tran high_ci integ high_c from = $&window_start to = $&window_end
  meas tran high_si integ high_s from = $&window_start to = $&window_end
  let low_level = 4 * sqrt(low_ci^2 + low_si^2) / @WINDOW@
  let high_level = 4 * sqrt(high_ci^2 + high_si^2) / @WINDOW@
  let balance = db(high_level / low_level)
  echo "procrow $&reading $&trial $&low_level $&high_level $&balance"
  unlet vd hann low_c low_s high_c high_s
  let reading = reading + 1
  if phase = 1
    let phase = 2
  else
    if balance >= @TARGET@
      let result = trial
    end
    let weight = floor(weight / 2)
    if weight > 0
      let trial = result + weight
    else
      let odd = result - 2 * floor(result / 2)
      let phase = 2
      if odd > 0
        if result < 15
          let trial = result + 1
          let phase = 1
        end
      end
      if result = 0
        let trial = 0
        let phase = 1
      end
    end
  end
  if phase < 2
    let edge_at = window_end + @DELAY@
    let bit_weight = 1
    let bit = 0
    while bit < 4
      let old_level = @VDD@ * (floor(applied / bit_weight) - 2 * floor(applied / (2 * bit_weight)))
      let new_level = @VDD@ * (floor(trial / bit_weight) - 2 * floor(trial / (2 * bit_weight)))
      if bit = 0
        alter @vtrim0[pulse] = [ $&old_level $&new_level $&edge_at @EDGE@ @EDGE@ 1 2 ]
      end
      if bit = 1
        alter @vtrim1[pulse] = [ $&old_level $&new_level $&edge_at @EDGE@ @EDGE@ 1 2 ]
      end
      if bit = 2
        alter @vtrim2[pulse] = [ $&old_level $&new_level $&edge_at @EDGE@ @EDGE@ 1 2 ]
      end
      if bit = 3
        alter @vtrim3[pulse] = [ $&old_level $&new_level $&edge_at @EDGE@ @EDGE@ 1 2 ]
      end
      let bit = bit + 1
      let bit_weight = 2 * bit_weight
    end
    let applied = trial
    resume
  end
end
echo "searchrow $&result"
wrdata procedure.dat v(xdut.xloop.refb) v(xdut.xloop.fb) v(xdut.vctl) v(outp) v(outn) v(inpsrc) v(innsrc) v(t0) v(t1) v(t2) v(t3)
.endc
}]]

set failed [catch {spice::run procedure "trim_procedure: lock, tones and the tester's codes" $body} message]
if {$bench ne ""} {
    set bench_log [read $bench]
    if {[catch {close $bench} bench_error]} {
        puts $bench_log
        puts "trim_procedure: the trim bench failed ($bench_error)"
        exit 1
    }
    puts "trim_procedure: the trim bench's log:"
    foreach line [split [string trimright $bench_log] \n] {
        puts "    $line"
    }
}
if {$failed} {
    puts "trim_procedure: $message"
    exit 1
}

# ==========================================================================
# Readings
# ==========================================================================
set log [read_file [file join $directory procedure.log]]
if {![regexp -line {^heldrow\s+(\S+)\s+(\S+)\s*$} $log -> master_hz held]} {
    puts "trim_procedure: the run printed no held point"
    exit 1
}
puts "trim_procedure: held master [format %.4f [expr {$master_hz / 1e6}]] MHz at vctl $lock V, moved to $held V"
set rows {}
foreach line [split $log \n] {
    if {[regexp {^procrow\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> index code low high balance]} {
        lappend rows [list $index $code $low $high $balance]
    }
}
if {![regexp -line {^searchrow\s+(\d+)\s*$} $log -> simulator_result] || [llength $rows] < 4} {
    puts "trim_procedure: the run ended after [llength $rows] readings, before its search did"
    exit 1
}

set table [measure::read_table [file join $directory procedure.dat]]
set times [measure::column $table time]
set output {}
foreach p [measure::column $table v(outp)] n [measure::column $table v(outn)] {
    lappend output [expr {$p - $n}]
}
set source {}
foreach p [measure::column $table v(inpsrc)] n [measure::column $table v(innsrc)] {
    lappend source [expr {$p - $n}]
}
set pins {}
foreach pin {t0 t1 t2 t3} {
    lappend pins [measure::column $table v($pin)]
}

# ---- lock held through the codes
set ref_edges {}
foreach edge [measure::crossings $times [measure::column $table v(xdut.xloop.refb)] [expr {$vdd / 2.0}] rise] {
    if {$edge > $first} {
        lappend ref_edges $edge
    }
}
set feedback_edges [measure::crossings $times [measure::column $table v(xdut.xloop.fb)] [expr {$vdd / 2.0}] rise]
set worst_skew 0.0
foreach pair [measure::edge_skews $ref_edges $feedback_edges] {
    set worst_skew [expr {max($worst_skew, abs([lindex $pair 1]))}]
}
set vctl [measure::column $table v(xdut.vctl)]
puts [format "trim_procedure: %d reference edges from %.1f us on, worst skew %.1f ns, vctl %.5f V" \
          [llength $ref_edges] [expr {$first * 1e6}] [expr {$worst_skew * 1e9}] \
          [measure::mean $times $vctl $first [lindex $times end]]]
if {$worst_skew > 10e-9} {
    puts "trim_procedure: the loop lost its lock while the codes were stepped"
    exit 1
}

# ---- each window: pins, levels, and the simulator's own reading
set readings_db {}
foreach row $rows {
    lassign $row index code low_sim high_sim balance_sim
    set to [expr {$first + $index * $period + $window}]
    set from [expr {$to - $window}]
    set pin_code [tester::pin_code $times $pins $from $to $vdd]
    if {$pin_code != $code} {
        puts "trim_procedure: window $index read code $pin_code on the pins, the deck set $code"
        exit 1
    }
    set low [tester::tone_level $times $output $tone_low $from $to]
    set high [tester::tone_level $times $output $tone_high $from $to]
    set source_low [tester::tone_level $times $source $tone_low $from $to]
    set source_high [tester::tone_level $times $source $tone_high $from $to]
    tester::check_levels $code $low $high [expr {2.0 * $tone_peak}]
    set balance [tester::balance $low $high]
    set gain_low [expr {20.0 * log10($low / $source_low)}]
    set gain_high [expr {20.0 * log10($high / $source_high)}]
    puts [format "trim_procedure: %5.2f to %5.2f us, code %2d, edges %.4f / %.4f dB, balance %+.4f dB (deck %+.4f dB)" \
              [expr {$from * 1e6}] [expr {$to * 1e6}] $code $gain_low $gain_high $balance $balance_sim]
    if {abs($balance - $balance_sim) > 0.01} {
        puts "trim_procedure: window $index: the deck's balance differs from this reading by more than 0.01 dB"
        exit 1
    }
    lappend readings_db [list $code $balance]
}

# ---- the search replayed on these readings, and the pick
if {[catch {tester::pick $readings_db $target_db} code]} {
    puts "trim_procedure: $code"
    exit 1
}
lassign [tester::search $readings_db $target_db] next kept
if {$kept != $simulator_result} {
    puts "trim_procedure: the deck's search kept code $simulator_result, these readings keep $kept"
    exit 1
}

if {![regexp -line {^code = (\d+)\s*$} $bench_log -> bench_code]
    || ![regexp -line {^search_vctl = (\S+)\s*$} $bench_log -> bench_lock]} {
    puts "trim_procedure: the trim bench printed no code or no search point"
    exit 1
}
# Same draw: the searches run the same decks, so their points agree to the digit
if {$bench_lock ne $lock} {
    puts "trim_procedure: the trim bench searched $bench_lock V, this run $lock V: not the same draw"
    exit 1
}
puts "trim_procedure: [llength $readings_db] codes read, target balance $target_db dB"
puts "code_procedure = $code"
puts "code_bench = $bench_code"
puts "code_match = [expr {$code == $bench_code}]"
puts "trim_procedure: done in [expr {[clock seconds] - $started}] s"
if {$code != $bench_code} {
    puts "trim_procedure: the procedure picks code $code, the trim bench code $bench_code"
    exit 1
}
