* ==========================================================================
* vco.spice  master Gm-C quadrature oscillator
* ==========================================================================
* Two unit integrators in a loop make the resonator; on node a an ota wired
* as a positive conductance (Gm2) and the negres cell (Gm1) give the net
* negative conductance that starts it, and negres's narrow linear range
* sets the amplitude. Every node matches a slave filter node in capacitance.
* Node b (op, on) carries no negres, so it is the cleaner of the two and
* drives the limiter; the slave's matching node carries a dummy limiter.

.subckt vco op on vbp vcm vdd vss

* ---- resonator
xint_a     op on  ap an  vbp vcm vdd vss  ota k=1     $ a = integral of b, unit cell as in the slave
xint_b     ap an  on op  vbp vcm vdd vss  ota k=1     $ b = -integral of a, unit cell as in the slave

* ---- amplitude control
xgm2       an ap  ap an  vbp vcm vdd vss  ota k=1     $ Gm2 = Gm0 loss on node a
xgm1       ap an  vbp vdd vss             negres      $ Gm1 of 1.5 to 2 Gm0 starts the oscillation

* ---- node capacitors
* Node a carries negres (about 0.34 pF a net) and Gm2 besides what a slave
* node carries, node b the limiter, so their MIM is cut by what these add
* to keep master and slave nodes equal in capacitance (5.7 pF a net).
xca1       ap vss cap_cmim w=28.84u l=28.84u          $ 1.25 pF unit as in the slave
xca2       ap vss cap_cmim w=28.84u l=28.84u
xca3       ap vss cap_cmim w=28.84u l=28.84u
xca4       ap vss cap_cmim w=24.7u  l=24.7u           $ 0.92 pF, 4.67 pF a net for negres and Gm2
xcb1       an vss cap_cmim w=28.84u l=28.84u
xcb2       an vss cap_cmim w=28.84u l=28.84u
xcb3       an vss cap_cmim w=28.84u l=28.84u
xcb4       an vss cap_cmim w=24.7u  l=24.7u
xcc1       op vss cap_cmim w=28.84u l=28.84u
xcc2       op vss cap_cmim w=28.84u l=28.84u
xcc3       op vss cap_cmim w=28.84u l=28.84u
xcc4       op vss cap_cmim w=28.26u l=28.26u          $ 1.20 pF, 4.95 pF a net for the limiter
xcd1       on vss cap_cmim w=28.84u l=28.84u
xcd2       on vss cap_cmim w=28.84u l=28.84u
xcd3       on vss cap_cmim w=28.84u l=28.84u
xcd4       on vss cap_cmim w=28.26u l=28.26u

* ---- trim banks held at mid code 1000, as the slave's nominal
xtrim_ap   ap vss vss vss vdd vss  captrim
xtrim_an   an vss vss vss vdd vss  captrim
xtrim_bp   op vss vss vss vdd vss  captrim
xtrim_bn   on vss vss vss vdd vss  captrim

* ---- wire loads
xwire_ap   ap vss cparasitic c=20f                    $ estimated resonator wiring
xwire_an   an vss cparasitic c=20f
xwire_bp   op vss cparasitic c=20f
xwire_bn   on vss cparasitic c=20f

.ends vco
