* ==========================================================================
* lf.spice  passive loop filter with its power-up preset
* ==========================================================================
* With the 2.5 uA pump and Kvco from 1.3 to 3.0 MHz/V, R = 59 kohm,
* C1 = 156 pF and C2 = 5 pF cross over at 35 to 80 kHz and leave 55 deg of
* phase margin or more after the pump's T/2 sampling lag. A C2 larger than
* C1/30 costs phase at the low-Kvco end.
.subckt lf vctl ibp vdd vss

* ==========================================================================
* Zero resistor, 59 kohm
* ==========================================================================
* eight 27.5 um legs with seven bends, 227 squares of rppd
XR     vctl  z     vss   rppd w=1u l=27.5u b=7  $ 59 kohm sets the zero with C1

* ==========================================================================
* C1, 156 pF in twenty 7.8 pF plates
* ==========================================================================
XC1a   z     vss   cap_cmim w=72u l=72u    $ 7.8 pF plate, under the 75 um limit
XC1b   z     vss   cap_cmim w=72u l=72u
XC1c   z     vss   cap_cmim w=72u l=72u
XC1d   z     vss   cap_cmim w=72u l=72u
XC1e   z     vss   cap_cmim w=72u l=72u
XC1f   z     vss   cap_cmim w=72u l=72u
XC1g   z     vss   cap_cmim w=72u l=72u
XC1h   z     vss   cap_cmim w=72u l=72u
XC1i   z     vss   cap_cmim w=72u l=72u
XC1j   z     vss   cap_cmim w=72u l=72u
XC1k   z     vss   cap_cmim w=72u l=72u
XC1l   z     vss   cap_cmim w=72u l=72u
XC1m   z     vss   cap_cmim w=72u l=72u
XC1n   z     vss   cap_cmim w=72u l=72u
XC1o   z     vss   cap_cmim w=72u l=72u
XC1p   z     vss   cap_cmim w=72u l=72u
XC1q   z     vss   cap_cmim w=72u l=72u
XC1r   z     vss   cap_cmim w=72u l=72u
XC1s   z     vss   cap_cmim w=72u l=72u
XC1t   z     vss   cap_cmim w=72u l=72u

* ==========================================================================
* C2, 5 pF ripple capacitor
* ==========================================================================
XC2    vctl  vss   cap_cmim w=57.7u l=57.7u  $ 5 pF, C1/30, pole above the crossover
XCw    vctl  vss   cparasitic c=20f  $ loop net wire load

* ==========================================================================
* Power-up preset of C1
* ==========================================================================
* From the bias start until the timer trips, C1 is held at the voltage of a
* tenfold replica of the mirror's input device and resistor carrying 16
* bias units, so the loop starts where the mirror's input carries 1.6
* bias units. The replica follows the mirror's threshold over process and
* temperature, and the master runs from the start instead of waiting for
* the pump to slew C1 across the window.
xpreset z ibp vdd vss  lf_preset

.ends lf

* --------------------------------------------------------------------------
* preset: timer, replica and pass switch
* --------------------------------------------------------------------------
.subckt lf_preset z ibp vdd vss

* timer, 4 us after the bias starts
XMt    tm    ibp   vdd   vdd  sg13_hv_pmos w=2.5u  l=2u  $ quarter unit, 2.5 uA
XCt    tm    vss   cap_cmim w=63.2u l=63.2u             $ 6 pF, 2.5 uA to vdd/2 in 4 us
XMi1p  t1    tm    vdd   vdd  sg13_hv_pmos w=1u    l=4u  $ long, the slow ramp draws little
XMi1n  t1    tm    vss   vss  sg13_hv_nmos w=1u    l=4u  $ long, the slow ramp draws little
XMi2p  holdb t1    vdd   vdd  sg13_hv_pmos w=2u    l=1u  $ sharpens the edge
XMi2n  holdb t1    vss   vss  sg13_hv_nmos w=1u    l=1u  $ sharpens the edge
XMi3p  hold  holdb vdd   vdd  sg13_hv_pmos w=2u    l=1u  $ drives the pass switch
XMi3n  hold  holdb vss   vss  sg13_hv_nmos w=1u    l=1u  $ drives the pass switch

* replica of the mirror's XV and XRv, ten in parallel, at 16 units
XMf    fs    ibp   vdd   vdd  sg13_hv_pmos w=160u  l=2u  $ 16 ibp units, 160 uA
XMs    pre   holdb fs    vdd  sg13_hv_pmos w=20u   l=1u  $ feed switch, off after the preset
XMr    pre   pre   rs    vss  sg13_hv_nmos w=25u   l=4u  $ ten times XV
XRr    rs    vss   vss        rppd         w=5u    l=24u $ XRv over ten, 1.2 kohm

* pass switch into C1
XMp    z     hold  pre   vss  sg13_hv_nmos w=10u   l=1u  $ on while hold, cut after

* wire loads
XCw1   tm    vss   cparasitic c=20f
XCw2   hold  vss   cparasitic c=20f
XCw3   pre   vss   cparasitic c=20f
.ends lf_preset
