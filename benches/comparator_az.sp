comparator_az
* ------------------------------------------------------------------------------
* comparator_az : comparator offset after auto-zero, integrator driven
* ------------------------------------------------------------------------------

* The test voltage vt is added in series between the integrator outputs and
* the comparator inputs, so both offsets stay stored and vt alone moves the
* decision. A successive approximation steps vt by 1.25 mV, 0.625 mV and so on
* after each decision, against its sign. Six decisions cover +-2.46 mV, which
* is more than twice the offset limit, and leave the flip point within 39 uV of
* the final vt. A flip point outside that range prints no figure, so the draw
* fails.

.param half      = 1.041667u
.param edge      = 2n
.param ramp      = 2u
.param start     = {15*half}
.param step0     = 1.25m
.param decisions = 6
.param csar      = 1n
.param window    = {half - 150n}
.param first     = {start + 3*half}
.param cycle     = {4*half}
.param finish    = {start + 4*decisions*half}
.param vt0       = {3*step0*pow(0.5, decisions)}
.param vdd_half  = {vdd/2}

.csparam half      = {half}
.csparam start     = {start}
.csparam step0     = {step0}
.csparam decisions = {decisions}
.csparam finish    = {finish}
.csparam vt0       = {vt0}
.csparam vdd_half  = {vdd_half}

* The latch regenerates in well under a nanosecond. With the default
* tolerances one time step can carry it to either side, and decisions against
* several hundred millivolts at the latch input were seen. The step is also
* capped at 10 ns, because at 50 ns a decision against 75 mV was still seen.
.option reltol=1e-4 trtol=1 abstol=1e-10

* ------------------------------------------------------------------------------
* Supplies, references and bias currents
* ------------------------------------------------------------------------------

vsupply  supply  0      pwl(0 0 {ramp} {vdd})
rsupply  supply  vdd    10
vref     refsrc  0      0.9
rref     refsrc  vref   100
vinput   insrc   0      0.9
rinput   insrc   vin    1k

iint     vdd     ibint  pwl(0 0 {ramp} 0.5u)
icmp     vdd     ibcmp  pwl(0 0 {ramp} 0.5u)

* ------------------------------------------------------------------------------
* Clocks and comparator controls
* ------------------------------------------------------------------------------
* PH1 falls at odd multiples of the half period. Auto-zero ends on F0 at 15
* half periods, once the integrator's common-mode feedback has settled from
* the supply ramp. EQ is the sum of its periodic part and a step that holds it
* low until F0.

vph1     ph1src  0      pulse(0 {vdd} 0 {edge} {edge} {half-edge} {2*half})
vph2     ph2src  0      pulse({vdd} 0 0 {edge} {edge} {half-edge} {2*half})
rph1     ph1src  ph1    1k
rph2     ph2src  ph2    1k

vaz      azsrc   0      pwl(0 0 {ramp} {vdd} {start} {vdd} {start+edge} 0)
veqcycle eqcycle 0      pulse({vdd} 0 {start+2*half} {edge} {edge} {half-edge} {4*half})
veqstart eqsrc   eqcycle pwl(0 {-vdd} {start} {-vdd} {start+edge} 0)
vstrobe  stsrc   0      pulse(0 {vdd} {start+2*half} {edge} {edge} {2*half-edge} {4*half})
raz      azsrc   az     1k
req      eqsrc   eq     1k
rstrobe  stsrc   strobe 1k

* ------------------------------------------------------------------------------
* Integrator op-amp at unity gain, in its tracking state
* ------------------------------------------------------------------------------

.subckt closed_gate a b vdd vss
xn  a  vdd  b  vss  sky130_fd_pr__nfet_01v8_lvt  L=0.15  W=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xp  a  vss  b  vdd  sky130_fd_pr__pfet_01v8_lvt  L=0.35  W=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
.ends

xint   vdd  0  sump  sumn  intp  intn  ibint  vref  vref  0  ph1  ph2  opamp_fd
xugp   sumn intp  vdd  0  closed_gate
xugn   sump intn  vdd  0  closed_gate
xcap   sump vin   sky130_fd_pr__cap_mim_m3_1  W=22.21  L=22.21  MF=1
xcan   sumn vin   sky130_fd_pr__cap_mim_m3_1  W=22.21  L=22.21  MF=1

* ------------------------------------------------------------------------------
* Comparator, test voltage and logic loads
* ------------------------------------------------------------------------------

etestp   cinp    intp   vt  0  0.5
etestn   cinn    intn   vt  0  -0.5

xdut     vdd  0  cinp  cinn  ibcmp  az  eq  strobe  outp  outn  valid  comparator

cloadp   outp    0      5f
cloadn   outn    0      5f
cloadv   valid   0      5f

* ------------------------------------------------------------------------------
* Successive approximation of the flip point
* ------------------------------------------------------------------------------
* The decision is read at R2k+2 as the logic reads it, OUTP and VALID both
* high, and anything else counts as low. A decision is still metastable there
* only when vt sits close to the flip point, so the search goes on. Each step
* then moves vt while EQ is high, from R2k+2 to shortly before STROBE falls,
* and halves every decision. vt starts 59 uV from zero, so a run without
* mismatch does not begin on the flip point.

bdecide  decide  0      v = (v(outp) > {vdd_half} && v(valid) > {vdd_half}) ? -1 : 1
vsample  smp     0      pulse(0 1 {first-15n} 1n 1n 10n {cycle})
shold    decide  held   smp  0  sample_switch
chold    held    0      1p
.model sample_switch sw vt=0.5 vh=0 ron=1k roff=1e15

vwindow  win     0      pulse(0 1 {first+50n} 10n 10n {window} {cycle})
bsar     0       vsar   i = {csar*step0/(window + 10n)} * v(win) * pow(0.5, floor((time - first)/cycle))
+                           * v(held)
csar     vsar    0      {csar}
rsar     vsar    0      1e15
vstart   vt      vsar   {vt0}

* ------------------------------------------------------------------------------
* Analysis and figures
* ------------------------------------------------------------------------------
* A comparator that never decides walks vt to the edge of the range, and a
* final vt there prints no figure. Decisions not valid and complementary at
* R2k+2 are counted.

.control
save v(vt) v(valid) v(outp) v(outn)
tran 10n $&finish

let readout = finish - 25n
meas tran vflip find v(vt) at=$&readout

let undecided = 0
let k = 0
while k < decisions
  let sample = start + (3 + 4*k)*half - 20n
  meas tran valid_k find v(valid) at=$&sample
  meas tran outp_k find v(outp) at=$&sample
  meas tran outn_k find v(outn) at=$&sample
  if (valid_k < vdd_half) | (abs(outp_k - outn_k) < vdd_half)
    let undecided = undecided + 1
  end
  let k = k + 1
end

let last_step = step0 * 0.5^(decisions - 1)
let reach = 2*step0 - last_step
let undecided_decisions = undecided
print undecided_decisions
if abs(vflip - vt0) > reach - last_step
  echo "comparator_az: flip point outside the searched range, no figure"
else
  let offset_mv = 1000 * vflip
  print offset_mv
end
.endc

.end
