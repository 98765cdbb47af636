* ==========================================================================
* cp.spice  cascoded current-steering charge pump, 2.5 uA
* ==========================================================================
* Both pump currents come from the one ibn unit: the PMOS copy is the up
* source and a second PMOS copy feeds the NMOS mirror of the dn sink, so up
* and dn track through cascoded mirrors only. The ibp unit only biases the
* NMOS cascode line. Each pump current is steered either to out or to a dummy
* node held at out by a follower, so the cascode nodes never jump.
* At 2.5 uA one pump pulse moves the master by at most 0.5 MHz (ff_cold,
* through the 59 kohm zero resistor); at 5 uA that step was 0.8 to 0.9 MHz
* and the loop hunted.
.subckt cp up upb dn dnb out ibp ibn vdd vss

* ==========================================================================
* PMOS mirror, 10 uA reference from ibn
* ==========================================================================
* reference
XMnr   pg    ibn   vss   vss  sg13_hv_nmos w=5u    l=2u  $ ibn unit, 10 uA
* diode taken at the cascode drain (low-voltage cascode)
XMpd   pd    pg    vdd   vdd  sg13_hv_pmos w=20u   l=2u  $ two PMOS units at half current
XMpdc  pg    pc    pd    vdd  sg13_hv_pmos w=20u   l=2u  $ cascode, same density as source
* cascode line
XMnc1  pc    ibn   vss   vss  sg13_hv_nmos w=5u    l=2u  $ ibn unit, 10 uA
XMpcb  pc    pc    vdd   vdd  sg13_hv_pmos w=2.5u  l=2u  $ quarter unit: one extra overdrive
XCpg   pg    vss   cparasitic c=50f  $ bias line wire load
XCpc   pc    vss   cparasitic c=50f  $ bias line wire load

* ==========================================================================
* NMOS mirror, fed by a PMOS copy
* ==========================================================================
XMps2  ps2   pg    vdd   vdd  sg13_hv_pmos w=20u   l=2u  $ copy of the reference, 10 uA
XMpc2  ng    pc    ps2   vdd  sg13_hv_pmos w=20u   l=2u  $ cascode as in the reference
XMndc  ng    nc    nd    vss  sg13_hv_nmos w=10u   l=2u  $ cascode, same density as source
XMnd   nd    ng    vss   vss  sg13_hv_nmos w=10u   l=2u  $ two NMOS units at half current
* cascode line
XMpc1  nc    ibp   vdd   vdd  sg13_hv_pmos w=10u   l=2u  $ ibp unit, 10 uA
XMncb  nc    nc    vss   vss  sg13_hv_nmos w=1.25u l=2u  $ quarter unit: one extra overdrive
XCng   ng    vss   cparasitic c=50f  $ bias line wire load
XCnc   nc    vss   cparasitic c=50f  $ bias line wire load

* ==========================================================================
* Pump currents and steering switches
* ==========================================================================
* up source, 2.5 uA
XMps   ps    pg    vdd   vdd  sg13_hv_pmos w=5u    l=2u  $ half a PMOS unit at half current
XMpc   xp    pc    ps    vdd  sg13_hv_pmos w=5u    l=2u  $ cascode, same density
XMpso  out   upb   xp    vdd  sg13_hv_pmos w=2u    l=0.45u  $ to out while up
XMpsd  dum   up    xp    vdd  sg13_hv_pmos w=2u    l=0.45u  $ to dummy otherwise
* dn sink, 2.5 uA
XMns   ns    ng    vss   vss  sg13_hv_nmos w=2.5u  l=2u  $ half an NMOS unit at half current
XMnc   xn    nc    ns    vss  sg13_hv_nmos w=2.5u  l=2u  $ cascode, same density
XMnso  out   dn    xn    vss  sg13_hv_nmos w=1u    l=0.45u  $ from out while dn
XMnsd  dum   dnb   xn    vss  sg13_hv_nmos w=1u    l=0.45u  $ from dummy otherwise
XCxp   xp    vss   cparasitic c=20f  $ loop net wire load
XCxn   xn    vss   cparasitic c=20f  $ loop net wire load
XCout  out   vss   cparasitic c=20f  $ loop net wire load

* ==========================================================================
* Dummy-node follower
* ==========================================================================
* Wide NMOS pair near weak inversion keeps the follower working down to
* out = 0.8 V.
XMbt   tail  ng    vss   vss  sg13_hv_nmos w=10u   l=2u  $ 10 uA tail from the dn mirror
XMb1   ba    out   tail  vss  sg13_hv_nmos w=20u   l=1u  $ input, low overdrive
XMb2   dum   dum   tail  vss  sg13_hv_nmos w=20u   l=1u  $ feedback input
XMbl1  ba    ba    vdd   vdd  sg13_hv_pmos w=10u   l=2u  $ mirror load, diode side
XMbl2  dum   ba    vdd   vdd  sg13_hv_pmos w=10u   l=2u  $ mirror load, output side
XCdum  dum   vss   cap_cmim w=26u l=26u  $ 1 pF holds the dummy during a pulse
XCwd   dum   vss   cparasitic c=20f  $ loop net wire load

.ends cp
