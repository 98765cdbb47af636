# ==========================================================================
# trim_release.tcl  hand-over of a held master to the loop
# ==========================================================================

namespace eval trim {}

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
