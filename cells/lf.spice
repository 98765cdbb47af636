* ==========================================================================
* lf.spice  passive second-order loop filter for the tuning PLL
* ==========================================================================
* With the 5.25 uA pump and Kvco from 0.6 to 2.1 MHz/V, R = 59 kohm,
* C1 = 155 pF and C2 = 5 pF put the crossover at 100 kHz for the highest Kvco
* and leave 55 deg of phase margin at both ends after the pump's T/2
* sampling lag. C1 is 5 pF over the 150 pF budget: at 150 pF one of the two
* ends misses by 1 deg or 5 kHz. A C2 larger than C1/30 costs phase at the
* low-Kvco end.
.subckt lf vctl vss

* ==========================================================================
* Zero resistor, 59 kohm
* ==========================================================================
* eight 27.5 um legs with seven bends, 227 squares of rppd
XR     vctl  z     vss   rppd w=1u l=27.5u b=7  $ 59 kohm sets the zero with C1

* ==========================================================================
* C1, 155 pF in six 25.8 pF plates
* ==========================================================================
XC1a   z     vss   cap_cmim w=131u l=131u  $ 25.8 pF plate
XC1b   z     vss   cap_cmim w=131u l=131u  $ 25.8 pF plate
XC1c   z     vss   cap_cmim w=131u l=131u  $ 25.8 pF plate
XC1d   z     vss   cap_cmim w=131u l=131u  $ 25.8 pF plate
XC1e   z     vss   cap_cmim w=131u l=131u  $ 25.8 pF plate
XC1f   z     vss   cap_cmim w=131u l=131u  $ 25.8 pF plate

* ==========================================================================
* C2, 5 pF ripple capacitor
* ==========================================================================
XC2    vctl  vss   cap_cmim w=57.7u l=57.7u  $ 5 pF, C1/30, pole above the crossover
XCw    vctl  vss   cparasitic c=20f  $ loop net wire load

.ends lf
