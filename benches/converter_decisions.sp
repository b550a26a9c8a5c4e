* ------------------------------------------------------------------------------
* converter_decisions.sp : latch firings resolved and checked against the preamp
* ------------------------------------------------------------------------------
* Included after the code measures, with period and t_r0 (R0) set.

* ------------------------------------------------------------------------------
* Time points around each firing
* ------------------------------------------------------------------------------
* The latch nodes hold less charge than chgtol, so ngspice sees no truncation
* error there and can take one 11 to 25 ns step across the regeneration, after
* which the latch may settle against the preamp. From 400 to 752.5 ns after
* each strobe, a sine on a spare capacitor keeps the step control under about
* 6.5 ns, so every firing there is resolved. The latch fires about 490 ns after
* the strobe at ff_hot and 620 ns at ss_cold.

* A sine is used rather than a grid of breakpoints every 7.5 ns, which did the
* same with about 225 more points a strobe, because the step restarts at a
* tenth of the spacing after every breakpoint. At 18 MHz the steps on the sine
* alone stay under 6.4 ns.

.param fire_from = 400n
.param fire_to   = 752.5n
.param fire_mid  = {(fire_from + fire_to) / 2}
.param fire_half = {(fire_to - fire_from) / 2}

vpace pace_window 0 pwl(0 0 {fire_from - 20n} 0 {fire_from} 1 {fire_to} 1 {fire_to + 20n} 0 {2 * period} 0)
+ r=0 td={t_r0 + 1.5 * period}
bpace pace 0 v = v(pace_window) * sin(6.283185307 * 18e6 * time)
cpace pace 0 1p

.save v(xcore.xcomp.pp) v(xcore.xcomp.pn) v(xcore.xcomp.fireb)

* ------------------------------------------------------------------------------
* Decisions against the preamplifier
* ------------------------------------------------------------------------------
* Decision k is code bit 10 - k, taken at R2k after the strobe of F2k-1. The
* preamp output PP - PN is read as FIREB starts to fall, while the latch tail
* is still off. A decision of the other sign is a fault, and so is a firing
* outside the resolved window, because its decision is not vouched for. A
* latch that fires fewer than ten times leaves a measure unmet, which voids
* the run.

.meas tran fire1  when v(xcore.xcomp.fireb) = {0.9 * vdd} fall = 1
.meas tran fire2  when v(xcore.xcomp.fireb) = {0.9 * vdd} fall = 2
.meas tran fire3  when v(xcore.xcomp.fireb) = {0.9 * vdd} fall = 3
.meas tran fire4  when v(xcore.xcomp.fireb) = {0.9 * vdd} fall = 4
.meas tran fire5  when v(xcore.xcomp.fireb) = {0.9 * vdd} fall = 5
.meas tran fire6  when v(xcore.xcomp.fireb) = {0.9 * vdd} fall = 6
.meas tran fire7  when v(xcore.xcomp.fireb) = {0.9 * vdd} fall = 7
.meas tran fire8  when v(xcore.xcomp.fireb) = {0.9 * vdd} fall = 8
.meas tran fire9  when v(xcore.xcomp.fireb) = {0.9 * vdd} fall = 9
.meas tran fire10 when v(xcore.xcomp.fireb) = {0.9 * vdd} fall = 10

.meas tran preamp1  find par('v(xcore.xcomp.pp) - v(xcore.xcomp.pn)') when v(xcore.xcomp.fireb) = {0.9 * vdd} fall = 1
.meas tran preamp2  find par('v(xcore.xcomp.pp) - v(xcore.xcomp.pn)') when v(xcore.xcomp.fireb) = {0.9 * vdd} fall = 2
.meas tran preamp3  find par('v(xcore.xcomp.pp) - v(xcore.xcomp.pn)') when v(xcore.xcomp.fireb) = {0.9 * vdd} fall = 3
.meas tran preamp4  find par('v(xcore.xcomp.pp) - v(xcore.xcomp.pn)') when v(xcore.xcomp.fireb) = {0.9 * vdd} fall = 4
.meas tran preamp5  find par('v(xcore.xcomp.pp) - v(xcore.xcomp.pn)') when v(xcore.xcomp.fireb) = {0.9 * vdd} fall = 5
.meas tran preamp6  find par('v(xcore.xcomp.pp) - v(xcore.xcomp.pn)') when v(xcore.xcomp.fireb) = {0.9 * vdd} fall = 6
.meas tran preamp7  find par('v(xcore.xcomp.pp) - v(xcore.xcomp.pn)') when v(xcore.xcomp.fireb) = {0.9 * vdd} fall = 7
.meas tran preamp8  find par('v(xcore.xcomp.pp) - v(xcore.xcomp.pn)') when v(xcore.xcomp.fireb) = {0.9 * vdd} fall = 8
.meas tran preamp9  find par('v(xcore.xcomp.pp) - v(xcore.xcomp.pn)') when v(xcore.xcomp.fireb) = {0.9 * vdd} fall = 9
.meas tran preamp10 find par('v(xcore.xcomp.pp) - v(xcore.xcomp.pn)') when v(xcore.xcomp.fireb) = {0.9 * vdd} fall = 10

.meas tran fault1  param = '(code_b9 > vdd / 2) == (preamp1 > 0) && abs(fire1 - t_r0 - 1.5 * period - fire_mid) < fire_half ? 0 : 1'
.meas tran fault2  param = '(code_b8 > vdd / 2) == (preamp2 > 0) && abs(fire2 - t_r0 - 3.5 * period - fire_mid) < fire_half ? 0 : 1'
.meas tran fault3  param = '(code_b7 > vdd / 2) == (preamp3 > 0) && abs(fire3 - t_r0 - 5.5 * period - fire_mid) < fire_half ? 0 : 1'
.meas tran fault4  param = '(code_b6 > vdd / 2) == (preamp4 > 0) && abs(fire4 - t_r0 - 7.5 * period - fire_mid) < fire_half ? 0 : 1'
.meas tran fault5  param = '(code_b5 > vdd / 2) == (preamp5 > 0) && abs(fire5 - t_r0 - 9.5 * period - fire_mid) < fire_half ? 0 : 1'
.meas tran fault6  param = '(code_b4 > vdd / 2) == (preamp6 > 0) && abs(fire6 - t_r0 - 11.5 * period - fire_mid) < fire_half ? 0 : 1'
.meas tran fault7  param = '(code_b3 > vdd / 2) == (preamp7 > 0) && abs(fire7 - t_r0 - 13.5 * period - fire_mid) < fire_half ? 0 : 1'
.meas tran fault8  param = '(code_b2 > vdd / 2) == (preamp8 > 0) && abs(fire8 - t_r0 - 15.5 * period - fire_mid) < fire_half ? 0 : 1'
.meas tran fault9  param = '(code_b1 > vdd / 2) == (preamp9 > 0) && abs(fire9 - t_r0 - 17.5 * period - fire_mid) < fire_half ? 0 : 1'
.meas tran fault10 param = '(code_b0 > vdd / 2) == (preamp10 > 0) && abs(fire10 - t_r0 - 19.5 * period - fire_mid) < fire_half ? 0 : 1'
.meas tran decision_faults param = 'fault1 + fault2 + fault3 + fault4 + fault5 + fault6 + fault7 + fault8 + fault9 + fault10'
