refnet : Vr/2 to Vr/512 of the reference network with its op-amp
* ------------------------------------------------------------------------------
* refnet.sp : reference errors, the nine references and the offset
* ------------------------------------------------------------------------------

.param mc_mm_switch = 1

.include refnet_rig.sp

aplus [d_b1_vr d_b1_zero d_b2_vr d_b2_zero] [b1_vr b1_zero b2_vr b2_zero] from_logic

* Errors against the reference that the bench supplies, in its own LSB
.meas tran half_error_lsb    param = '(ref1_v - vr / 2) / (vr / 512)'
.meas tran quarter_error_lsb param = '(ref2_v - vr / 4) / (vr / 512)'
.meas tran eighth_error_lsb  param = '(ref3_v - vr / 8) / (vr / 512)'

* Common mode of the reference outputs from R0 to the last reference
brefcm refcm 0 v = abs((v(refp) + v(refn)) / 2 - v(vref) / 2)
.save v(refcm)
.meas tran cm_excursion_v max v(refcm) from = {t_r0} to = {t_r0 + 19 * period - 10n}
.meas tran cm_excursion_mv param = 'cm_excursion_v * 1000'

.meas tran reference1_mv param = 'ref1_v * 1000'
.meas tran reference2_mv param = 'ref2_v * 1000'
.meas tran reference3_mv param = 'ref3_v * 1000'
.meas tran reference4_mv param = 'ref4_v * 1000'
.meas tran reference5_mv param = 'ref5_v * 1000'
.meas tran reference6_mv param = 'ref6_v * 1000'
.meas tran reference7_mv param = 'ref7_v * 1000'
.meas tran reference8_mv param = 'ref8_v * 1000'
.meas tran reference9_mv param = 'ref9_v * 1000'

.end
