bias_supply_step : bias_vt current through a 0.1 V supply step
* ------------------------------------------------------------------------------
* bias_supply_step.sp : bias_vt against a supply step
* ------------------------------------------------------------------------------

vsupply  supply  0  dc {vdd}  pwl(0 {vdd} 100u {vdd} 100.1u {vdd + 0.1} 200u {vdd + 0.1} 200.1u {vdd})
rsupply  supply  VDD  10

xdut  VDD  0  pin_ref  pin_int  pin_cmp  bias_vt

vsense_ref  pin_ref  diode_ref  0
vsense_int  pin_int  diode_int  0
vsense_cmp  pin_cmp  diode_cmp  0

xdiode_ref  diode_ref  diode_ref  0  0  sky130_fd_pr__nfet_01v8  W=2  L=2  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xdiode_int  diode_int  diode_int  0  0  sky130_fd_pr__nfet_01v8  W=2  L=2  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xdiode_cmp  diode_cmp  diode_cmp  0  0  sky130_fd_pr__nfet_01v8  W=2  L=2  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58

.nodeset v(xdut.ng)=1.3  v(xdut.pg)=1.2  v(xdut.vr)=0.78

.tran 10n 300u 0 50n

* Peaks after each step, as a share of the settled change
.meas tran i_low    find i(vsense_int) at = 99u
.meas tran i_high   find i(vsense_int) at = 199u
.meas tran i_peak   max  i(vsense_int) from = 100u to = 200u
.meas tran i_dip    min  i(vsense_int) from = 200u to = 300u
.meas tran step_overshoot_pct  param = '(i_peak - i_high) / (i_high - i_low) * 100'
.meas tran step_undershoot_pct param = '(i_low - i_dip) / (i_high - i_low) * 100'

.end
