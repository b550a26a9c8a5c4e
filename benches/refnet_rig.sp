* ------------------------------------------------------------------------------
* refnet_rig.sp : reference network, its op-amp and Ca, run by the logic
* ------------------------------------------------------------------------------
* Included by refnet.sp and refnet_zero.sp, which drive the four +Vr and zero
* lines of C1 and C2 (b1_vr b1_zero b2_vr b2_zero) from the logic's d_b1_vr,
* d_b1_zero, d_b2_vr and d_b2_zero in their own ways.

.param period  = {1 / 480k}
.param t_start = {10 * period + 0.25 * period}
.param t_r0    = {10.5 * period}
.param t_stop  = {t_r0 + 20 * period}

vdd   vdd      0 {vdd}
vref  vref_src 0 0.9
rref  vref_src vref 100

* The integrator's virtual ground holds Ca's top plates at 0.75 V.
vvg   vground_src 0 0.75
rvg   vground_src vground 100

vclk   clk   0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
vstart start 0 pwl(0 0 {t_start} 0 {t_start + 1n} {vdd} {t_start + period} {vdd} {t_start + period + 1n} 0)
vrst   rst_n 0 pwl(0 0 {2 * period} 0 {2 * period + 1n} {vdd})
vcomp  comp  0 0
vvalid valid 0 {vdd}

ain [valid comp rst_n start clk] [d_valid d_comp d_rst_n d_start d_clk] to_logic
.model to_logic adc_bridge in_low = {vdd / 2} in_high = {vdd / 2}

actrl [d_valid d_comp d_rst_n d_start d_clk]
+ [d_eoc d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_t4_sum d_t23_sum d_b34_out d_b2_out d_b2_zero d_b2_vr d_b1_out d_b1_zero d_b1_vr d_ref_reset
+  d_strobe d_eq d_az d_s_cf d_s_ug d_s_cross d_s_dir d_s_zero d_s_in d_ph2 d_ph1] controller
.model controller d_cosim simulation = "$ROOT/build/cosim/sporit_cosim.so"

aout [d_ph1 d_ph2 d_s_in d_s_zero d_s_dir d_s_cross d_s_ug d_s_cf
+     d_ref_reset d_b1_out d_b2_out d_b34_out d_t23_sum d_t4_sum]
+    [ph1 ph2 s_in s_zero s_dir s_cross s_ug s_cf
+     ref_reset b1_out b2_out b34_out t23_sum t4_sum] from_logic
.model from_logic dac_bridge out_low = 0 out_high = {vdd} t_rise = 0.5n t_fall = 0.5n

xbias   vdd 0 ib_ref ib_int ib_cmp bias_vt
rb_int  ib_int 0 1meg
rb_cmp  ib_cmp 0 1meg

xrefdrv vdd 0 ref_reset b1_vr b1_zero b1_out b2_vr b2_zero b2_out b34_out t23_sum t4_sum
+ ref_reset_gn ref_reset_gp b1_vr_gn b1_vr_gp b1_zero_gn b1_zero_gp
+ b1_out_gn b1_out_gp b2_vr_gn b2_vr_gp b2_zero_gn b2_zero_gp
+ b2_out_gn b2_out_gp b34_out_gn b34_out_gp t23_sum_gn t23_sum_gp
+ t4_sum_gn t4_sum_gp b34_out_inv_gn b34_out_inv_gp t23_sum_inv_gn t23_sum_inv_gp refnet_drivers
xrefnet vdd 0 ref_sump ref_sumn refp refn vref
+ ref_reset_gn ref_reset_gp b1_vr_gn b1_vr_gp b1_zero_gn b1_zero_gp
+ b1_out_gn b1_out_gp b2_vr_gn b2_vr_gp b2_zero_gn b2_zero_gp
+ b2_out_gn b2_out_gp b34_out_gn b34_out_gp t23_sum_gn t23_sum_gp
+ t4_sum_gn t4_sum_gp b34_out_inv_gn b34_out_inv_gp t23_sum_inv_gn t23_sum_inv_gp refnet_core
xrefamp vdd 0 ref_sumn ref_sump refp refn ib_ref vref 0 0 ph1 ph2 opamp_fd

* Ca with its crossbar; the input gates see the reference's own common mode.
xca vdd 0 vcm vcm refp refn vground vground vground vground
+ s_in s_zero s_dir s_cross s_ug s_cf sampler
vcm vcm_src 0 0.9
rcm vcm_src vcm 1k

cw_refp     refp     0 40f
cw_refn     refn     0 40f

* Gate lines from the drivers to the core, as in sporit_core
cw_ref_reset_gn     ref_reset_gn     0 5f
cw_ref_reset_gp     ref_reset_gp     0 5f
cw_b1_vr_gn         b1_vr_gn         0 5f
cw_b1_vr_gp         b1_vr_gp         0 5f
cw_b1_zero_gn       b1_zero_gn       0 5f
cw_b1_zero_gp       b1_zero_gp       0 5f
cw_b1_out_gn        b1_out_gn        0 5f
cw_b1_out_gp        b1_out_gp        0 5f
cw_b2_vr_gn         b2_vr_gn         0 5f
cw_b2_vr_gp         b2_vr_gp         0 5f
cw_b2_zero_gn       b2_zero_gn       0 5f
cw_b2_zero_gp       b2_zero_gp       0 5f
cw_b2_out_gn        b2_out_gn        0 5f
cw_b2_out_gp        b2_out_gp        0 5f
cw_b34_out_gn       b34_out_gn       0 5f
cw_b34_out_gp       b34_out_gp       0 5f
cw_t23_sum_gn       t23_sum_gn       0 5f
cw_t23_sum_gp       t23_sum_gp       0 5f
cw_t4_sum_gn        t4_sum_gn        0 5f
cw_t4_sum_gp        t4_sum_gp        0 5f
cw_b34_out_inv_gn   b34_out_inv_gn   0 5f
cw_b34_out_inv_gp   b34_out_inv_gp   0 5f
cw_t23_sum_inv_gn   t23_sum_inv_gn   0 5f
cw_t23_sum_inv_gp   t23_sum_inv_gp   0 5f

* Steps of up to 40 ns, as in the converter benches
.tran 5n {t_stop} 0 40n
* Differential reference, read by the measures below
brefdiff refdiff 0 v = v(refp) - v(refn)

.save v(refdiff) v(vref)

* Each reference is read just before Ca leaves it at R2k+1, and the offset in
* state (a) just before R0.
.meas tran offset_v   find v(refdiff) at = {t_r0 - 10n}
.meas tran vr         find v(vref) at = {t_r0 - 10n}
.meas tran ref1_v     find v(refdiff) at = {t_r0 + 3 * period - 10n}
.meas tran ref2_v     find v(refdiff) at = {t_r0 + 5 * period - 10n}
.meas tran ref3_v     find v(refdiff) at = {t_r0 + 7 * period - 10n}
.meas tran ref4_v     find v(refdiff) at = {t_r0 + 9 * period - 10n}
.meas tran ref5_v     find v(refdiff) at = {t_r0 + 11 * period - 10n}
.meas tran ref6_v     find v(refdiff) at = {t_r0 + 13 * period - 10n}
.meas tran ref7_v     find v(refdiff) at = {t_r0 + 15 * period - 10n}
.meas tran ref8_v     find v(refdiff) at = {t_r0 + 17 * period - 10n}
.meas tran ref9_v     find v(refdiff) at = {t_r0 + 19 * period - 10n}
.meas tran opamp_offset_mv param = 'offset_v * 1000'
