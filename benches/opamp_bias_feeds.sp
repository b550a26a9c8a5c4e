* ------------------------------------------------------------------------------
* opamp_bias_feeds.sp : each op-amp of opamp_states.sp fed by bias_vt
* ------------------------------------------------------------------------------

* One bias_vt for each op-amp, as in the macro. Reference op-amps take IB_REF
* and integrator op-amps IB_INT, and the other outputs are left open. The
* references have a supply of their own, so that vdd carries the op-amps
* alone. Nodesets on bias_vt's nodes were tried and dropped, because a guess
* a few tenths off sent ss_cold_high to a transient operating point with the
* reference outputs 0.33 V high.

.subckt reference_feed out vbias
xbias  vbias 0 ib_ref ib_int ib_cmp bias_vt
vsense ib_ref out 0
.ends

.subckt integrator_feed out vbias
xbias  vbias 0 ib_ref ib_int ib_cmp bias_vt
vsense ib_int out 0
.ends
