* ==========================================================================
* bpf.spice  fourth-order Gm-C bandpass, slave of the tuning loop
* ==========================================================================
* Leapfrog of the doubly terminated second-order Butterworth ladder
* (g1 = g2 = 1.414) moved to 2 MHz with 1.2 MHz width. Both resonators are
* pairs of unit integrators, so they tune with the master. With a
* fractional width of 0.6 the loaded Q of each resonator is 1.414 / 0.6 =
* 2.357 (damping 0.424 Gm0) and the coupling is 0.6 / 1.414 = 0.424 Gm0.
* An input cell of 2 x 0.424 Gm0 would give 0 dB at the centre with ideal
* cells; the finite gain and excess phase of the real ones take 1 dB, so
* the input cell is 0.95 Gm0. The output node's MIM is 0.5 pF short,
* which the next stage's input makes up.

.subckt bpf inp inn outp outn vbp vcm t0 t1 t2 t3 vdd vss

* ---- input
xin        inp  inn   r1ap r1an  vbp vcm vdd vss  ota k=0.95    $ 2 x damping, +1 dB for the cells' losses

* ---- first resonator
xr1a       r1bp r1bn  r1ap r1an  vbp vcm vdd vss  ota k=1       $ unit integrator, tracks the master
xr1b       r1ap r1an  r1bn r1bp  vbp vcm vdd vss  ota k=1       $ unit integrator, inverting
xq1        r1an r1ap  r1ap r1an  vbp vcm vdd vss  ota k=0.424   $ source termination, Q = 2.357

* ---- coupling
xc12       r1ap r1an  outp outn  vbp vcm vdd vss  ota k=0.424   $ coupling 0.6 / 1.414
xc21       outp outn  r1an r1ap  vbp vcm vdd vss  ota k=0.424   $ coupling back, inverted

* ---- second resonator
xr2a       r2bp r2bn  outp outn  vbp vcm vdd vss  ota k=1       $ unit integrator, tracks the master
xr2b       outp outn  r2bn r2bp  vbp vcm vdd vss  ota k=1       $ unit integrator, inverting
xq2        outn outp  outp outn  vbp vcm vdd vss  ota k=0.424   $ load termination, Q = 2.357

* ---- node capacitors, 4 x 1.25 pF MIM a net as in the master
xc_r1ap_1  r1ap  vss cap_cmim w=28.84u l=28.84u   $ 1.25 pF unit, 5.0 pF a net in all
xc_r1ap_2  r1ap  vss cap_cmim w=28.84u l=28.84u
xc_r1ap_3  r1ap  vss cap_cmim w=28.84u l=28.84u
xc_r1ap_4  r1ap  vss cap_cmim w=28.84u l=28.84u
xc_r1an_1  r1an  vss cap_cmim w=28.84u l=28.84u
xc_r1an_2  r1an  vss cap_cmim w=28.84u l=28.84u
xc_r1an_3  r1an  vss cap_cmim w=28.84u l=28.84u
xc_r1an_4  r1an  vss cap_cmim w=28.84u l=28.84u
xc_r1bp_1  r1bp  vss cap_cmim w=28.84u l=28.84u
xc_r1bp_2  r1bp  vss cap_cmim w=28.84u l=28.84u
xc_r1bp_3  r1bp  vss cap_cmim w=28.84u l=28.84u
xc_r1bp_4  r1bp  vss cap_cmim w=28.84u l=28.84u
xc_r1bn_1  r1bn  vss cap_cmim w=28.84u l=28.84u
xc_r1bn_2  r1bn  vss cap_cmim w=28.84u l=28.84u
xc_r1bn_3  r1bn  vss cap_cmim w=28.84u l=28.84u
xc_r1bn_4  r1bn  vss cap_cmim w=28.84u l=28.84u
xc_r2bp_1  r2bp  vss cap_cmim w=28.84u l=28.84u
xc_r2bp_2  r2bp  vss cap_cmim w=28.84u l=28.84u
xc_r2bp_3  r2bp  vss cap_cmim w=28.84u l=28.84u
xc_r2bp_4  r2bp  vss cap_cmim w=28.84u l=28.84u
xc_r2bn_1  r2bn  vss cap_cmim w=28.84u l=28.84u
xc_r2bn_2  r2bn  vss cap_cmim w=28.84u l=28.84u
xc_r2bn_3  r2bn  vss cap_cmim w=28.84u l=28.84u
xc_r2bn_4  r2bn  vss cap_cmim w=28.84u l=28.84u

* ---- output nodes, 0.5 pF less: the next stage's input makes it up
xc_outp_1  outp  vss cap_cmim w=28.84u l=28.84u
xc_outp_2  outp  vss cap_cmim w=28.84u l=28.84u
xc_outp_3  outp  vss cap_cmim w=28.84u l=28.84u
xc_outp_4  outp  vss cap_cmim w=22.3u  l=22.3u    $ 0.75 pF, 4.5 pF a net in all
xc_outn_1  outn  vss cap_cmim w=28.84u l=28.84u
xc_outn_2  outn  vss cap_cmim w=28.84u l=28.84u
xc_outn_3  outn  vss cap_cmim w=28.84u l=28.84u
xc_outn_4  outn  vss cap_cmim w=22.3u  l=22.3u

* ---- trim banks, code on t3..t0
xtrim_r1ap  r1ap  t0 t1 t2 t3 vss  captrim
xtrim_r1an  r1an  t0 t1 t2 t3 vss  captrim
xtrim_r1bp  r1bp  t0 t1 t2 t3 vss  captrim
xtrim_r1bn  r1bn  t0 t1 t2 t3 vss  captrim
xtrim_r2bp  r2bp  t0 t1 t2 t3 vss  captrim
xtrim_r2bn  r2bn  t0 t1 t2 t3 vss  captrim
xtrim_outp  outp  t0 t1 t2 t3 vss  captrim
xtrim_outn  outn  t0 t1 t2 t3 vss  captrim

* ---- wire loads
xwire_r1ap  r1ap  vss cparasitic c=20f   $ estimated resonator wiring
xwire_r1an  r1an  vss cparasitic c=20f
xwire_r1bp  r1bp  vss cparasitic c=20f
xwire_r1bn  r1bn  vss cparasitic c=20f
xwire_r2bp  r2bp  vss cparasitic c=20f
xwire_r2bn  r2bn  vss cparasitic c=20f
xwire_outp  outp  vss cparasitic c=20f
xwire_outn  outn  vss cparasitic c=20f
.ends bpf
