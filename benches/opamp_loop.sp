opamp_loop
* ------------------------------------------------------------------------------
* opamp_loop.sp : loop gain of both op-amp instances, fed by bias_vt
* ------------------------------------------------------------------------------

* The differential loop is broken at each output pin and the common-mode loop
* at the CMFB gate switches, which open when PH1 and PH2 are both low. The
* differential runs hold PH2 high, so the target capacitors load the outputs.
* The common-mode runs hold both phases low and leave the sense capacitors alone
* on the loop, as in PH1. Bottom plates at zero are shorted in pairs and held
* near 0.45 V by rdc, since the pair floats in common mode.

.include opamp_bias_feeds.sp
.include opamp_states.sp
.include opamp_loop_analyses.sp

.end
