* ------------------------------------------------------------------------------
* comparator_az_ideal.sp : ideal cells for the comparator_az search test
* ------------------------------------------------------------------------------
* Stand-ins for the kit devices and the project's cells that the bench
* instantiates, so that its search runs on a comparator of known offset
* (parameter vos) and an integrator of known output offset (vos_int).

.param vos     = 0
.param vos_int = 0
.param decides = 1

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0
r1 d s 1k
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0
r1 d s 1k
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 a b W=1 L=1 MF=1
c1 a b {2f * W * L}
.ends

* Unity-gain integrator: outputs at 0.75 V, apart by vos_int
.subckt opamp_fd VDD VSS INP INN OUTP OUTN IBIAS VCMA VCMB VCMC PH1 PH2
vp OUTP 0 {0.75 + vos_int / 2}
vn OUTN 0 {0.75 - vos_int / 2}
.ends

* Decides while STROBE is high; VALID follows STROBE when decides = 1. The
* outputs leave through 10k so that the bench's loads see a real edge.
.subckt comparator VDD VSS INP INN IBIAS AZ EQ STROBE OUTP OUTN VALID
bon  on 0 v = 0.5 + 0.5 * tanh((v(STROBE) - 0.9) / 0.05)
bsig sg 0 v = 0.5 + 0.5 * tanh((v(INP) - v(INN) - vos) / 1u)
bp   p  0 v = 1.8 * v(on) * v(sg)
bn   n  0 v = 1.8 * v(on) * (1 - v(sg))
bv   v  0 v = 1.8 * v(on) * decides
rp   p  OUTP  10k
rn   n  OUTN  10k
rv   v  VALID 10k
.ends
