strobe_delay
* ------------------------------------------------------------------------------
* strobe_delay : comparator latch firing delay after one strobe
* ------------------------------------------------------------------------------
* Outside CI (signoff/extra/long.toml). The bias and comparator alone, with
* 1 mV at the input, strobed once after the bias has settled.

* ------------------------------------------------------------------------------
* Bias and comparator
* ------------------------------------------------------------------------------

vsupply  vdd     0  {vdd}
xbias    vdd 0 ib_ref ib_int ib_cmp bias_vt

* the other two mirror outputs into 50 mV, as their loads would hold them
rref     ib_ref  0  100k
rint     ib_int  0  100k

xcomp    vdd 0 inp inn ib_cmp az eq strobe outp outn valid comparator

vinp     inp     0  0.751
vinn     inn     0  0.75
vaz      az      0  0
veq      eq      0  0
vstrobe  strobe  0  pulse(0 {vdd} 40u 2n 2n 1u 2u)

* ------------------------------------------------------------------------------
* Delay
* ------------------------------------------------------------------------------

.tran 1n 42u 39.9u

.meas tran t_strobe when v(strobe) = {vdd / 2} rise = 1
.meas tran t_fire   when v(xcomp.fireb) = {0.9 * vdd} fall = 1
.meas tran fire_delay_ns param = '(t_fire - t_strobe) * 1e9'

.end
