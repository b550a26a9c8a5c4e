opamp_powerup
* ------------------------------------------------------------------------------
* opamp_powerup.sp : op-amp recovery in tracking after power-up
* ------------------------------------------------------------------------------

* Two copies of the analog core are held in tracking, where the reference
* op-amp sits at unity gain through the reset switches and the integrator
* op-amp through S_ug. The first copy starts from a 20 us supply ramp. The
* second starts on a settled supply with every op-amp output forced near VDD,
* which cuts off both input pairs, and with each pair 0.4 V apart, so that the
* differential loops must recover too. Each copy must come back to its
* common-mode targets, and to no differential output, with the clocks
* running.

.param ramp   = 20u
.param period = {1 / 480k}
.param edge   = 2n

* ------------------------------------------------------------------------------
* Supplies, reference and input
* ------------------------------------------------------------------------------

vramp    ramp_src  0         pwl(0 0 {ramp} {vdd})
rramp    ramp_src  vdd_ramp  10
vheld    held_src  0         {vdd}
rheld    held_src  vdd_held  10

* On the ramp the reference and the input follow the supply, as they would
* from the same source, so no pin is driven above a rail that is still rising.
vref_ramp  vref_ramp_src  0          pwl(0 0 {ramp} 0.9)
rref_ramp  vref_ramp_src  vref_ramp  100
vin_ramp   vin_ramp_src   0          pwl(0 0 {ramp} 0.9)
rinp_ramp  vin_ramp_src   vinp_ramp  1k
rinn_ramp  vin_ramp_src   vinn_ramp  1k

vref_held  vref_held_src  0          0.9
rref_held  vref_held_src  vref_held  100
vin_held   vin_held_src   0          0.9
rinp_held  vin_held_src   vinp_held  1k
rinn_held  vin_held_src   vinn_held  1k

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------
* PH1 and PH2 leave the logic through output stages on the core's own supply,
* so they run from t = 0 and follow VDD up the ramp.

.subckt supply_buffer in out vdd
xp1  mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xn1  mid  in   0    0    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xp2  out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xn2  out  mid  0    0    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
.ends supply_buffer

vclk1    clk1_src  0         pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
vclk2    clk2_src  0         pulse({vdd} 0 {period / 2} {edge} {edge} {period / 2 - edge} {period})
rclk1    clk1_src  clk1      1k
rclk2    clk2_src  clk2      1k

xph1_ramp  clk1  ph1_ramp  vdd_ramp  supply_buffer
xph2_ramp  clk2  ph2_ramp  vdd_ramp  supply_buffer
xph1_held  clk1  ph1_held  vdd_held  supply_buffer
xph2_held  clk2  ph2_held  vdd_held  supply_buffer

* ------------------------------------------------------------------------------
* Cores in tracking
* ------------------------------------------------------------------------------
* The paths that conduct in tracking, drawn with the switch and capacitor sizes
* of refnet and sampler. The switch drivers and the open switches are left out
* to keep the run short. The comparator inputs are their gate capacitance of
* about 120 fF a side, and the wire loads are those estimated for the core.

.subckt closed_gate a b vdd
xn  a  vdd  b  0    sky130_fd_pr__nfet_01v8      L=0.15  W=0.42  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xp  a  0    b  vdd  sky130_fd_pr__pfet_01v8      L=0.15  W=0.84  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
.ends closed_gate

.subckt closed_gate_lvt a b vdd
xn  a  vdd  b  0    sky130_fd_pr__nfet_01v8_lvt  L=0.15  W=0.42  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xp  a  0    b  vdd  sky130_fd_pr__pfet_01v8_lvt  L=0.35  W=0.42  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
.ends closed_gate_lvt

.subckt closed_input_gate a b vdd
xn  a  vdd  b  0    sky130_fd_pr__nfet_01v8_lvt  L=0.15  W=1     nf=1  ad=0.29    as=0.29    pd=2.58  ps=2.58
xp  a  0    b  vdd  sky130_fd_pr__pfet_01v8_lvt  L=0.35  W=1     nf=1  ad=0.29    as=0.29    pd=2.58  ps=2.58
.ends closed_input_gate

* One side of the reference network in (a): reset closed, C1 on its reference
* level, C2 to C4 across the summing node and the output.
.subckt reference_side sum out level vdd
xreset  sum  out    vdd  closed_gate
xc1     sum  b1     sky130_fd_pr__cap_mim_m3_1  W=15.62  L=15.62  MF=1
xb1     b1   level  vdd  closed_gate_lvt
xc2     t2   b2     sky130_fd_pr__cap_mim_m3_1  W=15.62  L=15.62  MF=1
xt2     t2   sum    vdd  closed_gate
xb2     b2   out    vdd  closed_gate
xc3     t3   b3     sky130_fd_pr__cap_mim_m3_1  W=15.62  L=15.62  MF=1
xt3     t3   sum    vdd  closed_gate
xb3     b3   out    vdd  closed_gate
xc4     t4   b4     sky130_fd_pr__cap_mim_m3_1  W=15.62  L=15.62  MF=1
xt4     t4   sum    vdd  closed_gate
xb4     b4   out    vdd  closed_gate
.ends reference_side

* One side of the sampler in tracking: Ca on the input, Cf shorted by S_ug
.subckt sampler_side sum out in vdd
xca     sum  ba     sky130_fd_pr__cap_mim_m3_1  W=22.2  L=22.2  MF=1
xin     ba   in     vdd  closed_input_gate
xcf     sum  bf     sky130_fd_pr__cap_mim_m3_1  W=22.2  L=22.2  MF=1
xcf_on  bf   out    vdd  closed_gate_lvt
xug     sum  out    vdd  closed_gate_lvt
.ends sampler_side

.subckt tracking_core vdd vinp vinn vref ph1 ph2

* bias
xbias     vdd 0 ib_ref ib_int ib_cmp bias_vt
xdiode    ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference network and its op-amp
xrefp     ref_sump  refp  vref  vdd  reference_side
xrefn     ref_sumn  refn  0     vdd  reference_side
xrefamp   vdd 0 ref_sumn ref_sump refp refn ib_ref vref 0 0 ph1 ph2 opamp_fd

* sampler and integrator op-amp, S_ug crossed
xintp     int_sump  int_outn  vinp  vdd  sampler_side
xintn     int_sumn  int_outp  vinn  vdd  sampler_side
xintamp   vdd 0 int_sump int_sumn int_outp int_outn ib_int vref vref 0 ph1 ph2 opamp_fd

* comparator inputs
xcinp     int_outp 0 sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 MF=1
xcinn     int_outn 0 sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 MF=1

* estimated wire loads
cw_ref_sump  ref_sump  0  10f
cw_ref_sumn  ref_sumn  0  10f
cw_refp      refp      0  40f
cw_refn      refn      0  40f
cw_int_sump  int_sump  0  10f
cw_int_sumn  int_sumn  0  10f
cw_int_outp  int_outp  0  30f
cw_int_outn  int_outn  0  30f
cw_ib_ref    ib_ref    0  20f
cw_ib_int    ib_int    0  20f
.ends tracking_core

xramp  vdd_ramp  vinp_ramp  vinn_ramp  vref_ramp  ph1_ramp  ph2_ramp  tracking_core
xheld  vdd_held  vinp_held  vinn_held  vref_held  ph1_held  ph2_held  tracking_core

* Worst start: every op-amp output near VDD on a settled supply, each pair
* 0.4 V apart
.ic v(xheld.refp)={vdd} v(xheld.refn)={vdd - 0.4} v(xheld.int_outp)={vdd} v(xheld.int_outn)={vdd - 0.4}

* ------------------------------------------------------------------------------
* Analyses and figures
* ------------------------------------------------------------------------------

* Each figure is the mean over the clock period that ends at 60 us, so the
* CMFB refresh ripple does not enter it. The common-mode error is taken
* against the CMFB target, VREF/2 for the reference op-amp and 5 VREF/6 for
* the integrator op-amp.

.control
set num_threads=1
save v(vref_ramp) v(xramp.refp) v(xramp.refn) v(xramp.int_outp) v(xramp.int_outn)
save v(vref_held) v(xheld.refp) v(xheld.refn) v(xheld.int_outp) v(xheld.int_outn)
tran 100n 60u

let t_to   = 60u
let t_from = t_to - 1/480k

* forced start at t = 0: the lower of the outputs forced to VDD, and the
* smaller split of a pair
let start = v(xheld.refp)[0]
if v(xheld.int_outp)[0] < start
  let start = v(xheld.int_outp)[0]
end
let split = v(xheld.refp)[0] - v(xheld.refn)[0]
if v(xheld.int_outp)[0] - v(xheld.int_outn)[0] < split
  let split = v(xheld.int_outp)[0] - v(xheld.int_outn)[0]
end
echo "powerup_forced_start_v = $&start"
echo "powerup_forced_split_v = $&split"

foreach copy ramp held

  * reference op-amp
  let cm   = 1000*((v(x{$copy}.refp) + v(x{$copy}.refn))/2 - v(vref_{$copy})/2)
  let diff = 1000*(v(x{$copy}.refp) - v(x{$copy}.refn))
  meas tran reference_cm_error_mv_$copy avg cm   from=$&t_from to=$&t_to
  meas tran reference_diff_mv_$copy     avg diff from=$&t_from to=$&t_to
  let cm_error = reference_cm_error_mv_{$copy}
  let diff_out = reference_diff_mv_{$copy}
  echo "powerup_cm_error_mv = $&cm_error"
  echo "powerup_diff_mv = $&diff_out"

  * integrator op-amp
  let cm   = 1000*((v(x{$copy}.int_outp) + v(x{$copy}.int_outn))/2 - 5*v(vref_{$copy})/6)
  let diff = 1000*(v(x{$copy}.int_outp) - v(x{$copy}.int_outn))
  meas tran integrator_cm_error_mv_$copy avg cm   from=$&t_from to=$&t_to
  meas tran integrator_diff_mv_$copy     avg diff from=$&t_from to=$&t_to
  let cm_error = integrator_cm_error_mv_{$copy}
  let diff_out = integrator_diff_mv_{$copy}
  echo "powerup_cm_error_mv = $&cm_error"
  echo "powerup_diff_mv = $&diff_out"
end
.endc

.end
