* ==========================================================================
* vcocore.spice  master resonator, the drawn core of the VCO
* ==========================================================================
* Two unit integrators in a loop make the resonator; on node a an ota wired
* as a positive conductance (Gm2) and the negres cell (Gm1) give the net
* negative conductance that starts it, and negres's narrow linear range
* sets the amplitude. Node b (op, on) carries no negres, so it is the
* cleaner of the two and drives the limiter, whose input is taken out of
* node b's MIM. The trim banks stay in the level above.

.subckt vcocore op on ap an vbp vcm vdd vss

* ---- resonator
xint_a     op on  ap an  vbp vcm vdd vss  ota k=1     $ a = integral of b, unit cell as in the slave
xint_b     ap an  on op  vbp vcm vdd vss  ota k=1     $ b = -integral of a, unit cell as in the slave

* ---- amplitude control
xgm2       an ap  ap an  vbp vcm vdd vss  ota k=1     $ Gm2 = Gm0 loss on node a
xgm1       ap an  vbp vdd vss             negres      $ Gm1 of 1.5 to 2 Gm0 starts the oscillation

* ---- node capacitors
* Node a carries negres (about 0.34 pF a net) and Gm2 besides what a slave
* node carries, node b the limiter, so their MIM is cut by what these add
* to keep master and slave nodes equal in capacitance (5.7 pF a net), and
* by the drawn core's extracted wiring (about 0.16 pF on node a and 0.10 pF
* on node b). Each node's four plates are equal, for the array's common
* centroid.
xca1       ap vss cap_cmim w=27.38u l=27.38u          $ 4.50 pF a net for negres, Gm2, wiring
xca2       ap vss cap_cmim w=27.38u l=27.38u
xca3       ap vss cap_cmim w=27.38u l=27.38u
xca4       ap vss cap_cmim w=27.38u l=27.38u
xcb1       an vss cap_cmim w=27.38u l=27.38u
xcb2       an vss cap_cmim w=27.38u l=27.38u
xcb3       an vss cap_cmim w=27.38u l=27.38u
xcb4       an vss cap_cmim w=27.38u l=27.38u
xcc1       op vss cap_cmim w=28.40u l=28.40u          $ 4.84 pF a net for the limiter, wiring
xcc2       op vss cap_cmim w=28.40u l=28.40u
xcc3       op vss cap_cmim w=28.40u l=28.40u
xcc4       op vss cap_cmim w=28.40u l=28.40u
xcd1       on vss cap_cmim w=28.40u l=28.40u
xcd2       on vss cap_cmim w=28.40u l=28.40u
xcd3       on vss cap_cmim w=28.40u l=28.40u
xcd4       on vss cap_cmim w=28.40u l=28.40u

.ends vcocore
