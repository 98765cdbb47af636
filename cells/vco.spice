* ==========================================================================
* vco.spice  master Gm-C quadrature oscillator
* ==========================================================================
* The drawn core with the trim banks that make every node match a slave
* filter node in capacitance.

.subckt vco op on vbp vcm vdd vss

* ---- resonator, Gm2 and negres
xcore      op on ap an  vbp vcm vdd vss  vcocore

* ---- trim banks held at mid code 1000, as the slave's nominal
xtrim_ap   ap vss vss vss vdd vss  captrim
xtrim_an   an vss vss vss vdd vss  captrim
xtrim_bp   op vss vss vss vdd vss  captrim
xtrim_bn   on vss vss vss vdd vss  captrim

.ends vco
