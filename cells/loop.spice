* ==========================================================================
* loop.spice  phase-locked tuning loop around the master VCO
* ==========================================================================

.subckt loop ref vcop vcon vctl ibp ibn clk_ref clk_vco vddd vdd vss

* ---- edges
* The limiter leads, so that the search's decks (bias, mirror, bpf, vco,
* limiter) draw the same mismatch values as the whole circuit.
xlimiter   vcop vcon  fb ibn vdd vss              limiter   $ VCO sine to rail-to-rail edges
xrefbuf    ref  refb  vdd vss                     refbuf    $ squares the bench reference

* ---- detector and pump
xpfd       refb fb  up upb dn dnb  vdd vss        pfd
xcp        up upb dn dnb  vctl  ibp ibn vdd vss   cp

* ---- loop filter
xlf        vctl ibp vdd vss                       lf

* ---- clocks for the self-test logic on vddd
* Placed after the filter, so that the short decks' leading instances draw
* the same mismatch values as the whole circuit.
xshift_vco fb   clk_vco vddd vss                  lvlshift
xshift_ref refb clk_ref vddd vss                  lvlshift

* ---- wire loads
xwire_refb refb vss cparasitic c=20f                        $ estimated clock wiring
xwire_fb   fb   vss cparasitic c=20f
xwire_up   up   vss cparasitic c=20f
xwire_upb  upb  vss cparasitic c=20f
xwire_dn   dn   vss cparasitic c=20f
xwire_dnb  dnb  vss cparasitic c=20f
.ends loop
