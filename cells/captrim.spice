* ==========================================================================
* captrim.spice  binary 4-bit MIM trim bank, NMOS switches
* ==========================================================================
.subckt captrim c t0 t1 t2 t3 vss

* The bottom plate (MINUS) sits on c: its substrate parasitic then adds a
* fixed part of the node budget instead of an off-state residue. With a
* switch off its node floats at 0 V through the drain junction; a swing
* below about -0.4 V on c would start to forward-bias that junction.

* --------------------------------------------------------------------------
* Bit 0: 1 unit
* --------------------------------------------------------------------------
XC0_1  s0  c    cap_cmim     w=6.88u l=6.88u        $ 72 fF unit
XS0    s0  t0  vss vss sg13_hv_nmos w=1u l=0.45u  $ Q near 770 on, 0.7 fF off residue

* --------------------------------------------------------------------------
* Bit 1: 2 units
* --------------------------------------------------------------------------
XC1_1  s1  c    cap_cmim     w=6.88u l=6.88u        $ 72 fF unit
XC1_2  s1  c    cap_cmim     w=6.88u l=6.88u        $ 72 fF unit
XS1    s1  t1  vss vss sg13_hv_nmos w=2u l=0.45u  $ 2x bit-0 switch, same density

* --------------------------------------------------------------------------
* Bit 2: 4 units
* --------------------------------------------------------------------------
XC2_1  s2  c    cap_cmim     w=6.88u l=6.88u        $ 72 fF unit
XC2_2  s2  c    cap_cmim     w=6.88u l=6.88u        $ 72 fF unit
XC2_3  s2  c    cap_cmim     w=6.88u l=6.88u        $ 72 fF unit
XC2_4  s2  c    cap_cmim     w=6.88u l=6.88u        $ 72 fF unit
XS2    s2  t2  vss vss sg13_hv_nmos w=4u l=0.45u  $ 4x bit-0 switch, same density

* --------------------------------------------------------------------------
* Bit 3: 8 units
* --------------------------------------------------------------------------
XC3_1  s3  c    cap_cmim     w=6.88u l=6.88u        $ 72 fF unit
XC3_2  s3  c    cap_cmim     w=6.88u l=6.88u        $ 72 fF unit
XC3_3  s3  c    cap_cmim     w=6.88u l=6.88u        $ 72 fF unit
XC3_4  s3  c    cap_cmim     w=6.88u l=6.88u        $ 72 fF unit
XC3_5  s3  c    cap_cmim     w=6.88u l=6.88u        $ 72 fF unit
XC3_6  s3  c    cap_cmim     w=6.88u l=6.88u        $ 72 fF unit
XC3_7  s3  c    cap_cmim     w=6.88u l=6.88u        $ 72 fF unit
XC3_8  s3  c    cap_cmim     w=6.88u l=6.88u        $ 72 fF unit
XS3    s3  t3  vss vss sg13_hv_nmos w=8u l=0.45u  $ 8x bit-0 switch, same density

* --------------------------------------------------------------------------
* Wire load
* --------------------------------------------------------------------------
XCw    c   vss  cparasitic c=20f
.ends captrim
