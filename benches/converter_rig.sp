* ------------------------------------------------------------------------------
* converter_rig.sp : whole converter with the logic through d_cosim
* ------------------------------------------------------------------------------
* Included by convert.sp, convert_fast.sp and convert_powerup.sp, which set
* the clock period, the release of reset (t_reset), the START edge (t_start)
* and feed the supply node vdd.

.include ../core/sporit_core.sp

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* Transitions fall on multiples of Vr/512 with code 512 the first above zero,
* so the centre of code c is (c - 511.5) LSB.

.param input_code = 512
.param vr         = 0.9
.param lsb        = {vr / 512}
.param vin        = {(input_code - 511.5) * lsb}
.param vcm        = 0.9
.param t_code     = {t_start + 22.5 * period}
.param t_stop     = {t_code + 20n}
.param t_r0       = {(floor(t_start / period - 0.5) + 1.5) * period}

* ------------------------------------------------------------------------------
* Supply, reference and input
* ------------------------------------------------------------------------------

vref  vref_src 0 {vr}
rref  vref_src vref 100
vinp  vinp_src 0 {vcm + vin / 2}
vinn  vinn_src 0 {vcm - vin / 2}
rinp  vinp_src vinp 1k
rinn  vinn_src vinn 1k

* ------------------------------------------------------------------------------
* Clock, start and reset with 1 ns edges
* ------------------------------------------------------------------------------

vclk   clk   0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
vstart start 0 pwl(0 0 {t_start} 0 {t_start + 1n} {vdd} {t_start + period} {vdd} {t_start + period + 1n} 0)
vrst   rst_n 0 pwl(0 0 {t_reset} 0 {t_reset + 1n} {vdd})

* ------------------------------------------------------------------------------
* Control logic
* ------------------------------------------------------------------------------
* Vector lists run from the most significant bit down.

ain [valid comp rst_n start clk] [d_valid d_comp d_rst_n d_start d_clk] to_logic
.model to_logic adc_bridge in_low = {vdd / 2} in_high = {vdd / 2}

actrl [d_valid d_comp d_rst_n d_start d_clk]
+ [d_eoc d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_t4_sum d_t23_sum d_b34_out d_b2_out d_b2_zero d_b2_vr d_b1_out d_b1_zero d_b1_vr d_ref_reset
+  d_strobe d_eq d_az d_s_cf d_s_ug d_s_cross d_s_dir d_s_zero d_s_in d_ph2 d_ph1] controller
.model controller d_cosim simulation = "$ROOT/build/cosim/sporit_cosim.so"

* Each line leaves the logic through a buffer of kit transistors on the
* macro's supply, as a standard cell's output stage would, so the lines follow
* VDD through a supply ramp.
aout [d_ph1 d_ph2 d_s_in d_s_zero d_s_dir d_s_cross d_s_ug d_s_cf d_az d_eq d_strobe
+     d_ref_reset d_b1_vr d_b1_zero d_b1_out d_b2_vr d_b2_zero d_b2_out d_b34_out d_t23_sum d_t4_sum]
+    [l_ph1 l_ph2 l_s_in l_s_zero l_s_dir l_s_cross l_s_ug l_s_cf l_az l_eq l_strobe
+     l_ref_reset l_b1_vr l_b1_zero l_b1_out l_b2_vr l_b2_zero l_b2_out l_b34_out l_t23_sum l_t4_sum] from_logic

.subckt logic_buffer in out vdd
xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 mid in  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 out mid 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends logic_buffer

xb_ph1       l_ph1       ph1       vdd logic_buffer
xb_ph2       l_ph2       ph2       vdd logic_buffer
xb_s_in      l_s_in      s_in      vdd logic_buffer
xb_s_zero    l_s_zero    s_zero    vdd logic_buffer
xb_s_dir     l_s_dir     s_dir     vdd logic_buffer
xb_s_cross   l_s_cross   s_cross   vdd logic_buffer
xb_s_ug      l_s_ug      s_ug      vdd logic_buffer
xb_s_cf      l_s_cf      s_cf      vdd logic_buffer
xb_az        l_az        az        vdd logic_buffer
xb_eq        l_eq        eq        vdd logic_buffer
xb_strobe    l_strobe    strobe    vdd logic_buffer
xb_ref_reset l_ref_reset ref_reset vdd logic_buffer
xb_b1_vr     l_b1_vr     b1_vr     vdd logic_buffer
xb_b1_zero   l_b1_zero   b1_zero   vdd logic_buffer
xb_b1_out    l_b1_out    b1_out    vdd logic_buffer
xb_b2_vr     l_b2_vr     b2_vr     vdd logic_buffer
xb_b2_zero   l_b2_zero   b2_zero   vdd logic_buffer
xb_b2_out    l_b2_out    b2_out    vdd logic_buffer
xb_b34_out   l_b34_out   b34_out   vdd logic_buffer
xb_t23_sum   l_t23_sum   t23_sum   vdd logic_buffer
xb_t4_sum    l_t4_sum    t4_sum    vdd logic_buffer
acode [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_eoc]
+     [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 eoc] from_logic
.model from_logic dac_bridge out_low = 0 out_high = {vdd} t_rise = 0.5n t_fall = 0.5n

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------

xcore vdd 0 vinp vinn vref ph1 ph2
+ s_in s_zero s_dir s_cross s_ug s_cf az eq strobe
+ ref_reset b1_vr b1_zero b1_out b2_vr b2_zero b2_out b34_out t23_sum t4_sum
+ comp valid sporit_core

* ------------------------------------------------------------------------------
* Code
* ------------------------------------------------------------------------------

* Steps of up to 40 ns moved the residues by under 0.2 mV against 5 ns, at
* half the run time.

* KLU gives the same figures as the sparse solver (tt, code 512) in about 7%
* less time. Device bypass is left off, because it moved the first transfer
* at ss_cold, code 1015, by 0.06 LSB away from a run at reltol 1e-4 and 10 ns
* steps.
.options klu
.tran 5n {t_stop} 0 40n
.save v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(eoc)
.save v(xcore.int_outp) v(xcore.int_outn) v(xcore.refp) v(xcore.refn)

.meas tran code_b9 find v(code9) at = {t_code}
.meas tran code_b8 find v(code8) at = {t_code}
.meas tran code_b7 find v(code7) at = {t_code}
.meas tran code_b6 find v(code6) at = {t_code}
.meas tran code_b5 find v(code5) at = {t_code}
.meas tran code_b4 find v(code4) at = {t_code}
.meas tran code_b3 find v(code3) at = {t_code}
.meas tran code_b2 find v(code2) at = {t_code}
.meas tran code_b1 find v(code1) at = {t_code}
.meas tran code_b0 find v(code0) at = {t_code}
.meas tran eoc_rise when v(eoc) = {vdd / 2} rise = 1
.meas tran code param = '(512*code_b9 + 256*code_b8 + 128*code_b7 + 64*code_b6 + 32*code_b5 + 16*code_b4 + 8*code_b3 + 4*code_b2 + 2*code_b1 + code_b0) / vdd'
.meas tran code_error_lsb param = 'code - input_code'

.include converter_decisions.sp

* ------------------------------------------------------------------------------
* First transfer
* ------------------------------------------------------------------------------
* The residues r0 and r1 are read 10 ns before the first and second strobes,
* where each is held and settled. The first transfer moves the residue by
* -s0 Vr/2. As each strobe fires, about 500 ns later, the residue still
* carries the kick of the strobe and of EQ's release, which is printed apart.

.meas tran residue0 find par('v(xcore.int_outn) - v(xcore.int_outp)') at = {t_r0 + 1.5 * period - 10n}
.meas tran residue1 find par('v(xcore.int_outn) - v(xcore.int_outp)') at = {t_r0 + 3.5 * period - 10n}
.meas tran first_sign param = '(code_b9 > vdd / 2) ? 1 : -1'
.meas tran first_transfer_error_lsb param = '(first_sign * (residue0 - residue1) - vr / 2) / lsb'

.meas tran residue0_fired find par('v(xcore.int_outn) - v(xcore.int_outp)') when v(xcore.xcomp.fireb) = {0.9 * vdd} fall = 1
.meas tran residue1_fired find par('v(xcore.int_outn) - v(xcore.int_outp)') when v(xcore.xcomp.fireb) = {0.9 * vdd} fall = 2
.meas tran kick_at_firing0_lsb param = '(residue0_fired - residue0) / lsb'
.meas tran kick_at_firing1_lsb param = '(residue1_fired - residue1) / lsb'

* ------------------------------------------------------------------------------
* Op-amp outputs against the rails through the conversion
* ------------------------------------------------------------------------------

.meas tran int_outp_max max v(xcore.int_outp) from = {t_start} to = {t_code}
.meas tran int_outp_min min v(xcore.int_outp) from = {t_start} to = {t_code}
.meas tran int_outn_max max v(xcore.int_outn) from = {t_start} to = {t_code}
.meas tran int_outn_min min v(xcore.int_outn) from = {t_start} to = {t_code}
.meas tran refp_max     max v(xcore.refp)     from = {t_start} to = {t_code}
.meas tran refp_min     min v(xcore.refp)     from = {t_start} to = {t_code}
.meas tran refn_max     max v(xcore.refn)     from = {t_start} to = {t_code}
.meas tran refn_min     min v(xcore.refn)     from = {t_start} to = {t_code}
.meas tran rail_margin_v param = 'min(min(min(vdd - int_outp_max, int_outp_min), min(vdd - int_outn_max, int_outn_min)), min(min(vdd - refp_max, refp_min), min(vdd - refn_max, refn_min)))'

