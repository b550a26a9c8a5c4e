refnet_units : unit capacitors of refnet_core as its summing nodes see them
* ------------------------------------------------------------------------------
* refnet_units.sp : differential C1, C2 and C3 with C4 against their mean
* ------------------------------------------------------------------------------
* Every top plate sits on its summing node, held at 0.45 V. The outputs carry
* a differential AC drive of 1 V, and one bottom switch line at a time puts
* its units on them. The run with no bottom switch closed gives the coupling
* from the outputs to the summing nodes, which is subtracted from the others.

.param on1  = 0
.param on2  = 0
.param on34 = 0

vdd   vdd      0 {vdd}
vref  vref     0 0.9
vsump sump     0 0.45
vsumn sumn     0 0.45
voutp outp_src 0 dc 0.45 ac 0.5
voutn outn_src 0 dc 0.45 ac 0.5 180
routp outp_src outp 100
routn outn_src outn 100

* Gate lines: tops on the summing node, the measured bottoms on the output
vrst_n   rst_n   0 0
vrst_p   rst_p   0 {vdd}
vb1vr_n  b1vr_n  0 0
vb1vr_p  b1vr_p  0 {vdd}
vb1z_n   b1z_n   0 0
vb1z_p   b1z_p   0 {vdd}
vb1o_n   b1o_n   0 {on1 * vdd}
vb1o_p   b1o_p   0 {vdd - on1 * vdd}
vb2vr_n  b2vr_n  0 0
vb2vr_p  b2vr_p  0 {vdd}
vb2z_n   b2z_n   0 0
vb2z_p   b2z_p   0 {vdd}
vb2o_n   b2o_n   0 {on2 * vdd}
vb2o_p   b2o_p   0 {vdd - on2 * vdd}
vb34o_n  b34o_n  0 {on34 * vdd}
vb34o_p  b34o_p  0 {vdd - on34 * vdd}
vt23_n   t23_n   0 {vdd}
vt23_p   t23_p   0 0
vt4_n    t4_n    0 {vdd}
vt4_p    t4_p    0 0
vb34z_n  b34z_n  0 0
vb34z_p  b34z_p  0 {vdd}
vt34_n   t34_n   0 0
vt34_p   t34_p   0 {vdd}

xcore vdd 0 sump sumn outp outn vref
+ rst_n rst_p b1vr_n b1vr_p b1z_n b1z_p b1o_n b1o_p b2vr_n b2vr_p b2z_n b2z_p
+ b2o_n b2o_p b34o_n b34o_p t23_n t23_p t4_n t4_p b34z_n b34z_p t34_n t34_p refnet_core

.control
* Differential charge per volt into the summing nodes, in fF
define unit_ff(into_p, into_n) 1e15 * imag(into_p - into_n) / (2 * pi * 1e5)

ac lin 1 100k 100k
let output_coupling_ff = unit_ff(i(vsump), i(vsumn))
set direct = "$&output_coupling_ff"
print output_coupling_ff

alterparam on1 = 1
reset
ac lin 1 100k 100k
let c1_ff = unit_ff(i(vsump), i(vsumn)) - $direct
set c1 = "$&c1_ff"
print c1_ff

alterparam on1 = 0
alterparam on2 = 1
reset
ac lin 1 100k 100k
let c2_ff = unit_ff(i(vsump), i(vsumn)) - $direct
set c2 = "$&c2_ff"
print c2_ff

* C3 and C4 share their line, so their mean stands for one unit
alterparam on2 = 0
alterparam on34 = 1
reset
ac lin 1 100k 100k
let c34_ff = (unit_ff(i(vsump), i(vsumn)) - $direct) / 2
print c34_ff

let units = vector(3)
let units[0] = $c1
let units[1] = $c2
let units[2] = c34_ff
let unit_spread_pct = 100 * vecmax(abs(units / mean(units) - 1))
print unit_spread_pct
.endc

.end
