* ==========================================================================
* bias.spice  self-biased PTAT reference, unit lines and vcm
* ==========================================================================
.subckt bias ibp ibn vcm vdd vss

* --------------------------------------------------------------------------
* Core: beta multiplier in weak inversion
* --------------------------------------------------------------------------
* The NMOS pair runs near weak inversion, so the core current is close to
* n*Ut*ln(4)/R1: PTAT, set by one rppd, nearly free of mobility and Vth.
XN1  n1   n1   vss  vss  sg13_hv_nmos w=40u   l=2u    $ diode, weak inversion at 10 uA
XN2  ibp  n1   s2   vss  sg13_hv_nmos w=160u  l=2u    $ 4x XN1, ln(4) sets dVgs
XR1  s2   vss  vss       rppd         w=1u    l=24u   $ 6.5 kohm, 10 uA at typical
XP3  ibp  ibp  vdd  vdd  sg13_hv_pmos w=10u   l=2u    $ ibp unit, diode at 10 uA
XP4  n1   ibp  vdd  vdd  sg13_hv_pmos w=10u   l=2u    $ unit, 1:1 with XP3

* --------------------------------------------------------------------------
* ibn line
* --------------------------------------------------------------------------
XP5  ibn  ibp  vdd  vdd  sg13_hv_pmos w=10u   l=2u    $ unit copy, 10 uA
XN6  ibn  ibn  vss  vss  sg13_hv_nmos w=5u    l=2u    $ ibn unit, diode at 10 uA

* --------------------------------------------------------------------------
* vcm: PTAT drop on R3 over a Vgs multiplier
* --------------------------------------------------------------------------
* vcm = I*R3 + (1 + Ra/Rb)*Vgs(XMx). The CTAT Vgs of the wide XMx cancels
* the PTAT drop; the multiplier lifts the zero-TC sum from about 0.9 V to
* 1.2 V. The process spread of Vth (about +-45 mV) is what is left.
XP7  vcm  ibp  vdd  vdd  sg13_hv_pmos w=10u   l=2u    $ unit copy, 10 uA
XR3  vcm  x    vss       rppd         w=0.5u  l=63u   $ 33 kohm, PTAT part of vcm
XRa  x    g    vss       rppd         w=0.5u  l=143u  $ 75 kohm, multiplier 1 + Ra/Rb
XRb  g    vss  vss       rppd         w=0.5u  l=385u  $ 200 kohm, 3 uA of divider
XMx  x    g    vss  vss  sg13_hv_nmos w=40u   l=2u    $ wide, weak inversion for a steep CTAT

* --------------------------------------------------------------------------
* Start-up
* --------------------------------------------------------------------------
* A DC start-up: with the core dead, vcm and ibn sit at 0, XS1/XS2 pull st
* to vdd and XS4 sinks current out of ibp. Running, XS3 holds st near 0 and
* XS4 is off; the sense branch keeps 40 to 140 nA, its gates on vcm.
XS1  pu   vcm  vdd  vdd  sg13_hv_pmos w=0.5u  l=100u  $ weak pull-up, long
XS2  st   vcm  pu   vdd  sg13_hv_pmos w=0.5u  l=100u  $ second half of the pull-up
XS3  st   ibn  vss  vss  sg13_hv_nmos w=1u    l=1u    $ sense, far stronger than the pull-up
XS4  ibp  st   vss  vss  sg13_hv_nmos w=2u    l=1u    $ injector, off once running

* --------------------------------------------------------------------------
* Line decoupling and wire loads
* --------------------------------------------------------------------------
XCp  vdd  ibp  cap_cmim     w=26u   l=26u           $ 1 pF, holds ibp against gate kick
XCn  ibn  vss  cap_cmim     w=26u   l=26u           $ 1 pF, holds ibn against gate kick
XCc  vcm  vss  cap_cmim     w=26u   l=26u           $ 1 pF, holds vcm against gate kick
XCw1 ibp  vss  cparasitic   c=50f
XCw2 ibn  vss  cparasitic   c=50f
XCw3 vcm  vss  cparasitic   c=50f
.ends bias
