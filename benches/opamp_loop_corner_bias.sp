opamp_loop_corner_bias
* ------------------------------------------------------------------------------
* opamp_loop_corner_bias.sp : loop gain of the drawn op-amp at a set bias
* ------------------------------------------------------------------------------

* The states and loops of opamp_loop.sp, with each op-amp fed the current
* that bias_vt gives it at the corner. bias_vt is not drawn, so its schematic
* stays out of the drawn op-amp's configuration, and each of its corners sets
* ibias. opamp_loop.sp prints the same current from bias_vt as ibias_ua.

.subckt reference_feed out vbias
isource vbias  source {ibias}
vsense  source out    0
.ends

.subckt integrator_feed out vbias
isource vbias  source {ibias}
vsense  source out    0
.ends

.include opamp_states.sp
.include opamp_loop_analyses.sp

.end
