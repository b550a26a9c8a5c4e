supply : supply current over one conversion at 20 kS/s, logic as transistors
* ------------------------------------------------------------------------------
* supply.sp : analog core and logic on one supply, bench reference apart
* ------------------------------------------------------------------------------

.include ../core/sporit_core.sp

* signoff swaps in each cell's own extracted layout (parasitics = "c" in
* signoff/sporit.toml), so the logic's junctions and wiring are simulated.
.include ../build/ctrl/sporit_ctrl_gates.spice

.param input_code = 700
.param lsb        = {0.9 / 512}
.param vin        = {(input_code - 511.5) * lsb}
.param vcm        = 0.9
.param period     = {1 / 480k}

* The operating point leaves both op-amps' outputs near ground, because the
* CMFB capacitors carry no charge in DC. Six clocks bring the common mode to
* within 10 mV, and a lead-in of ten clocks moved the current by under 0.1%.
.param t_reset    = {period}
.param t_r0       = {6.5 * period}
.param t_start    = {t_r0 - 0.25 * period}
.param t_code     = {t_start + 22.5 * period}
.param t_stop     = {t_r0 + 24 * period + 10n}

* ------------------------------------------------------------------------------
* Supply, reference and input
* ------------------------------------------------------------------------------

vdd   vdd      0 {vdd}
vref  vref_src 0 0.9
rref  vref_src vref 100
vinp  vinp_src 0 {vcm + vin / 2}
vinn  vinn_src 0 {vcm - vin / 2}
rinp  vinp_src vinp 1k
rinn  vinn_src vinn 1k

vclk   clk_src   0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
vstart start_src 0 pwl(0 0 {t_start} 0 {t_start + 1n} {vdd} {t_start + period} {vdd} {t_start + period + 1n} 0)
vrst   rst_src   0 pwl(0 0 {t_reset} 0 {t_reset + 1n} {vdd})
rclk   clk_src   clk   100
rstart start_src start 100
rrst   rst_src   rst_n 100

* ------------------------------------------------------------------------------
* Logic and converter
* ------------------------------------------------------------------------------

xlogic vdd 0 clk start rst_n comp valid ph1 ph2
+ s_in s_zero s_dir s_cross s_ug s_cf az eq strobe
+ ref_reset b1_vr b1_zero b1_out b2_vr b2_zero b2_out b34_out t23_sum t4_sum
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 eoc sporit_ctrl_gates

xcore vdd 0 vinp vinn vref ph1 ph2
+ s_in s_zero s_dir s_cross s_ug s_cf az eq strobe
+ ref_reset b1_vr b1_zero b1_out b2_vr b2_zero b2_out b34_out t23_sum t4_sum
+ comp valid sporit_core

* The code lines' receiver
ccode9 code9 0 5f
ccode8 code8 0 5f
ccode7 code7 0 5f
ccode6 code6 0 5f
ccode5 code5 0 5f
ccode4 code4 0 5f
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f
ceoc   eoc   0 5f

* ------------------------------------------------------------------------------
* Current over one 24-clock conversion from R0
* ------------------------------------------------------------------------------

* The logic's 3200 transistors cost most of each iteration. KLU, device
* bypass, steps of up to 40 ns and the short lead-in take the run to under a
* third of its time at 5 ns steps, and moved the current by under 0.1%.
.options klu bypass=1
.tran 5n {t_stop} 0 40n
.save i(vdd) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.meas tran supply_avg avg i(vdd) from = {t_r0} to = {t_r0 + 24 * period}
.meas tran current_ua param = '-supply_avg * 1e6'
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
.meas tran code param = '(512*code_b9 + 256*code_b8 + 128*code_b7 + 64*code_b6 + 32*code_b5 + 16*code_b4 + 8*code_b3 + 4*code_b2 + 2*code_b1 + code_b0) / vdd'
.meas tran code_error_lsb param = 'code - input_code'

.include converter_decisions.sp

.end
