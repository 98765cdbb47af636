# ==========================================================================
# trim_release.tcl  held master: 2 MHz point and hand-over
# ==========================================================================

namespace eval trim {}

# 2 MHz point of the sample's master by the search's short decks, named
# PREFIX_bracket and PREFIX_search. Returns {vctl slope}, slope being the
# master's Hz per volt across the bracket; a sample without one exits.
proc trim::master_point {prefix label} {
    set search::slave  1
    set search::length 9e-6
    set search::settle 4e-6
    set search::tolerance 0.01
    set bracket {1.2 1.5}
    set points {}
    foreach voltage $bracket frequency [search::vco_frequencies ${prefix}_bracket $bracket] {
        puts "$label: search, vctl $voltage V gives [search::mhz $frequency]"
        if {$frequency ne ""} {
            lappend points [list $voltage $frequency]
        }
    }
    set lock [search::refine $points ${prefix}_search 3]
    if {$lock eq ""} {
        puts "$label: no 2 MHz point for this sample's master"
        exit 1
    }
    puts "search_vctl = $lock"

    # Kvco across the bracket, for the held master's frequency correction
    lassign [lsort -real -index 0 $points] first second
    set slope [expr {([lindex $second 1] - [lindex $first 1]) / ([lindex $second 0] - [lindex $first 0])}]
    if {$slope <= 0} {
        puts "$label: the master's frequency does not rise with vctl across the bracket"
        exit 1
    }
    return [list $lock $slope]
}

# Control lines of a whole-circuit transient that holds vctl and z at the
# search's point: they move the held master onto 2 MHz, put the reference
# onto its edges and let vctl and z go. The caller maps @LEVEL@, @FROM@,
# @SLOPE@, @LIMIT@, @LOCK@ and @VDD@.
proc trim::release_steps {} {
    return {* ---- held master onto 2 MHz
* The search stops within 1 % of 2 MHz and its decks leave out the loop.
* The held master's frequency is read over four cycles, once its start-up
* has settled (the first cycles after start-up run up to 3 % slow), and
* vctl and z are moved by the search's Kvco, so the loop needs no pull-in.
meas tran master_span trig v(xdut.xloop.fb) val=@LEVEL@ rise=1 td=@FROM@ targ v(xdut.xloop.fb) val=@LEVEL@ rise=5 td=@FROM@
let master_hz = 4 / master_span
let correction = (2e6 - master_hz) / @SLOPE@
if correction > @LIMIT@
  let correction = @LIMIT@
end
if correction < -@LIMIT@
  let correction = -@LIMIT@
end
let held = @LOCK@ + correction
echo "heldrow $&master_hz $&held"
alter vhold dc = $&held
resume

* ---- reference onto the master's edges
* The master runs near 2 MHz with a random phase; released so, the loop
* slips cycles and hunts. The reference is moved so that the buffered
* reference edge meets the master's edge one microsecond later, and vctl
* and z are let go one cycle after that. The move falls in the low half
* of a reference period, so the source makes no step.
meas tran t_master when v(xdut.xloop.fb) = @LEVEL@ rise = last
meas tran t_source when v(refsrc) = @LEVEL@ rise = last
meas tran t_buffered when v(xdut.xloop.refb) = @LEVEL@ rise = last
let buffer_delay = t_buffered - t_source
let t_reference = t_master + 1u - 2.5n - buffer_delay
echo "alignrow $&t_master $&buffer_delay $&t_reference"
alter @vref[pulse] = [ 0 @VDD@ $&t_reference 5n 5n 245n 500n ]
resume
alter rhold = 1e12
alter rholdz = 1e12
resume}
}
