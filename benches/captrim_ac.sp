* ==========================================================================
* captrim_ac.sp  trim bank capacitance and on-state Q at 2 MHz
* ==========================================================================
* --------------------------------------------------------------------------
* Three banks: codes 0000, 1000 and 1111 (t3 first)
* --------------------------------------------------------------------------
Von  on  0  {vdd}
Voff off 0  0
XA   ca a0 a1 a2 a3 0 captrim
Va   ca 0  dc 1.2 ac 1
Ra0  a0 off 1k
Ra1  a1 off 1k
Ra2  a2 off 1k
Ra3  a3 off 1k
XB   cb b0 b1 b2 b3 0 captrim
Vb   cb 0  dc 1.2 ac 1
Rb0  b0 off 1k
Rb1  b1 off 1k
Rb2  b2 off 1k
Rb3  b3 on  1k
XF   cf f0 f1 f2 f3 0 captrim
Vf   cf 0  dc 1.2 ac 1
Rf0  f0 on  1k
Rf1  f1 on  1k
Rf2  f2 on  1k
Rf3  f3 on  1k
* wire load alone, to take out of the off-state residue
XW   cw 0  cparasitic c=20f
Vw   cw 0  dc 1.2 ac 1
.control
ac lin 1 2e6 2e6
let w  = 2*pi*frequency
let ya = -i(va)
let yb = -i(vb)
let yf = -i(vf)
let yw = -i(vw)
let c0000_ff = imag(ya)/w*1e15
let c1000_ff = imag(yb)/w*1e15
let c1111_ff = imag(yf)/w*1e15
* unit step from the full swing, and what a switched-off unit still shows
let unit_ff     = (c1111_ff - c0000_ff)/15
let off_unit_ff = (c0000_ff - imag(yw)/w*1e15)/15
let q_1111      = imag(yf)/real(yf)
let q_on        = imag(yf-ya)/real(yf-ya)
let q_off       = imag(ya)/real(ya)
echo "c0000_ff = $&c0000_ff"
echo "c1000_ff = $&c1000_ff"
echo "c1111_ff = $&c1111_ff"
echo "unit_ff = $&unit_ff"
echo "off_unit_ff = $&off_unit_ff"
echo "q_on = $&q_on"
echo "q_1111 = $&q_1111"
echo "q_off = $&q_off"
.endc
.end
