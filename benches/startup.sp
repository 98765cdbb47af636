ometune startup: bias established after fast and slow supply ramps
* ==========================================================================
* startup.sp  bias start-up on a 5 us and a 100 us supply ramp
* ==========================================================================
* Three copies of the bias, each with its next stages' loads: one on a
* steady supply gives the good operating point, two ramp from 0. A bias
* that stays dead on a ramp settles to leakage, far outside the band
* about the good value, and the time left in the run after 90 % of vdd
* is then printed as a lower bound that fails the row.

* ---- steady supply: the good value
vdc        vdddc 0 {vdd}
xbias_dc   ibpdc ibndc vcmdc vdddc 0  bias
vmn_dc     vdddc dndc 0
xmn_dc     dndc ibndc 0 0 sg13_hv_nmos w=5u l=2u          $ NMOS unit, one of the pump and limiter sinks
xmn_dc2    vdddc ibndc 0 0 sg13_hv_nmos w=10u l=2u        $ the other NMOS units on the line
vmp_dc     dpdc 0 0
xmp_dc     dpdc ibpdc vdddc vdddc sg13_hv_pmos w=10u l=2u $ PMOS unit, the pump's source
cvcm_dc    vcmdc 0 2p                                      $ the transconductors' CMFB gates

* ---- 5 us ramp
vfast      vddfast 0 pwl(0 0 5u {vdd})
xbias_fast ibpfast ibnfast vcmfast vddfast 0  bias
vmn_fast   vddfast dnfast 0
xmn_fast   dnfast ibnfast 0 0 sg13_hv_nmos w=5u l=2u
xmn_fast2  vddfast ibnfast 0 0 sg13_hv_nmos w=10u l=2u
vmp_fast   dpfast 0 0
xmp_fast   dpfast ibpfast vddfast vddfast sg13_hv_pmos w=10u l=2u
cvcm_fast  vcmfast 0 2p

* ---- 100 us ramp
vslow      vddslow 0 pwl(0 0 100u {vdd})
xbias_slow ibpslow ibnslow vcmslow vddslow 0  bias
vmn_slow   vddslow dnslow 0
xmn_slow   dnslow ibnslow 0 0 sg13_hv_nmos w=5u l=2u
xmn_slow2  vddslow ibnslow 0 0 sg13_hv_nmos w=10u l=2u
vmp_slow   dpslow 0 0
xmp_slow   dpslow ibpslow vddslow vddslow sg13_hv_pmos w=10u l=2u
cvcm_slow  vcmslow 0 2p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let in_good = i(vmn_dc)
let ip_good = i(vmp_dc)
let vcm_good = v(vcmdc)
wrdata startup_op.dat in_good ip_good vcm_good
let in_ua = in_good * 1e6
echo "ibn_ua = $&in_ua"
tran 20n 160u 0 50n
let in_fast = i(vmn_fast)
let ip_fast = i(vmp_fast)
let in_slow = i(vmn_slow)
let ip_slow = i(vmp_slow)
wrdata startup.dat v(vddfast) v(vddslow) in_fast ip_fast v(vcmfast) in_slow ip_slow v(vcmslow)
.endc
.end
