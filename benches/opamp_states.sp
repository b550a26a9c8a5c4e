* ------------------------------------------------------------------------------
* opamp_states.sp : both op-amps in every feedback state with loads
* ------------------------------------------------------------------------------
* Included by opamp_loop.sp, opamp_loop_corner_bias.sp and opamp_op.sp. The
* including deck defines reference_feed and integrator_feed, which bias each
* op-amp from vbias through a sense source named vsense.

.param rdc   = 1e14
.param rcm   = 1e7

* ------------------------------------------------------------------------------
* Supplies, references and clocks
* ------------------------------------------------------------------------------

vdd   vdd  0  {vdd}
vbias vbias 0 {vdd}
vref  vref 0  0.9
vvg   vvg  0  0.75
vro   vro  0  0.45
vph1  ph1  0  0
vph2  ph2  0  {vdd}

* Closed switches and capacitors with the sizes of refnet and sampler. The
* gates sit at the rails, as their drivers leave them.
.subckt closed_gate a b vdd
xn  a  vdd  b  0    sky130_fd_pr__nfet_01v8      L=0.15  W=0.42  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xp  a  0    b  vdd  sky130_fd_pr__pfet_01v8      L=0.15  W=0.84  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
.ends

.subckt closed_gate_lvt a b vdd
xn  a  vdd  b  0    sky130_fd_pr__nfet_01v8_lvt  L=0.15  W=0.42  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xp  a  0    b  vdd  sky130_fd_pr__pfet_01v8_lvt  L=0.35  W=0.42  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
.ends

.subckt unit top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
.ends

.subckt large top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
.ends

* Cx, whose kick node an inverter holds at a rail
.subckt kick top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 W=11.0 L=11.0 MF=1
.ends

* Input capacitance of the comparator's main pair, about 120 fF a side
.subckt comparator_load top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 MF=1
.ends

* Probes of one op-amp. The output probes carry the differential injection,
* the gate probe the common-mode one. The common-mode operating point comes
* through rcm from the charge balance that the refresh phase keeps, and above
* about 100 kHz the sense capacitors carry the same unit transfer. At 1e8, a
* nanoampere of leakage into vcs at ss_cold pulled it to IBIAS and moved the
* output common mode by up to 0.5 V, which voided the operating point.
.subckt probes op on wp wn vcs vctrl ib target=0.45
vtp   wp    op    dc 0 ac 0
vtn   wn    on    dc 0 ac 0 180
itp   0     op    dc 0 ac 0
itn   0     on    dc 0 ac 0 180
vtc   vctrl vcs   dc 0 ac 0
itc   0     vcs   dc 0 ac 0
bcm   cm    0     v = v(ib) + 0.5*(v(op) + v(on)) - {target}
rcm   cm    vcs   {rcm}
.ends

* ------------------------------------------------------------------------------
* Reference op-amp, (a) in tracking: reset closed, C1 on its reference level,
* C2 to C4 across
* ------------------------------------------------------------------------------

xiba  ib_a vbias reference_feed
xa    vdd 0 sp_a sn_a op_a on_a ib_a vref 0 0 ph1 ph2 opamp_fd
xpa   op_a on_a wp_a wn_a xa.vcs xa.vctrl ib_a probes target=0.45
xsap  sn_a wp_a vdd closed_gate
xsan  sp_a wn_a vdd closed_gate
xa1p  sn_a b1p_a unit
xv1p  b1p_a vref vdd closed_gate_lvt
xa1n  sp_a b1n_a unit
xv1n  b1n_a 0 vdd closed_gate
xa2p  sn_a wp_a unit
xa3p  sn_a wp_a unit
xa4p  sn_a wp_a unit
xa2n  sp_a wn_a unit
xa3n  sp_a wn_a unit
xa4n  sp_a wn_a unit

* ------------------------------------------------------------------------------
* Reference op-amp, (a) after R0: reset closed, C2 to C4 bottoms at zero, so
* all four units load the summing node through the reset switch
* ------------------------------------------------------------------------------

xibr  ib_r vbias reference_feed
xr    vdd 0 sp_r sn_r op_r on_r ib_r vref 0 0 ph1 ph2 opamp_fd
xpr   op_r on_r wp_r wn_r xr.vcs xr.vctrl ib_r probes target=0.45
xsrp  sn_r wp_r vdd closed_gate
xsrn  sp_r wn_r vdd closed_gate
xr1p  sn_r b1p_r unit
xv1pr b1p_r vref vdd closed_gate_lvt
xr1n  sp_r b1n_r unit
xv1nr b1n_r 0 vdd closed_gate
xr2p  sn_r b2p_r unit
xr2n  sp_r b2n_r unit
xz2r  b2p_r b2n_r vdd closed_gate
rz2r  b2p_r vro   {rdc}
xr3p  sn_r b3p_r unit
xr3n  sp_r b3n_r unit
xz3r  b3p_r b3n_r vdd closed_gate
rz3r  b3p_r vro   {rdc}
xr4p  sn_r b4p_r unit
xr4n  sp_r b4n_r unit
xz4r  b4p_r b4n_r vdd closed_gate
rz4r  b4p_r vro   {rdc}

* ------------------------------------------------------------------------------
* Reference op-amp, (b): C3 and C4 as feedback, C1 at zero, C2 on its
* reference level. (a) after F0 has the same loop.
* ------------------------------------------------------------------------------

xibb  ib_b vbias reference_feed
xb    vdd 0 sp_b sn_b op_b on_b ib_b vref 0 0 ph1 ph2 opamp_fd
xpb   op_b on_b wp_b wn_b xb.vcs xb.vctrl ib_b probes target=0.45
rbp   wp_b  sn_b  {rdc}
rbn   wn_b  sp_b  {rdc}
xb1p  sn_b b1p_b unit
xb1n  sp_b b1n_b unit
xz1b  b1p_b b1n_b vdd closed_gate
rz1b  b1p_b vro   {rdc}
xb2p  sn_b b2p_b unit
xv2pb b2p_b vref vdd closed_gate_lvt
xb2n  sp_b b2n_b unit
xv2nb b2n_b 0 vdd closed_gate
xb3p  sn_b b3p_b unit
xo3pb b3p_b wp_b vdd closed_gate
xb4p  sn_b b4p_b unit
xo4pb b4p_b wp_b vdd closed_gate
xb3n  sp_b b3n_b unit
xo3nb b3n_b wn_b vdd closed_gate
xb4n  sp_b b4n_b unit
xo4nb b4n_b wn_b vdd closed_gate

* ------------------------------------------------------------------------------
* Reference op-amp, (c) and (e): C1 and C2 as feedback, C3 at zero, Ca on the
* output through the crossbar
* ------------------------------------------------------------------------------

xibc  ib_c vbias reference_feed
xc    vdd 0 sp_c sn_c op_c on_c ib_c vref 0 0 ph1 ph2 opamp_fd
xpc   op_c on_c wp_c wn_c xc.vcs xc.vctrl ib_c probes target=0.45
rcp   wp_c  sn_c  {rdc}
rcn   wn_c  sp_c  {rdc}
xc1p  sn_c b1p_c unit
xo1pc b1p_c wp_c vdd closed_gate
xc2p  sn_c b2p_c unit
xo2pc b2p_c wp_c vdd closed_gate
xc1n  sp_c b1n_c unit
xo1nc b1n_c wn_c vdd closed_gate
xc2n  sp_c b2n_c unit
xo2nc b2n_c wn_c vdd closed_gate
xc3p  sn_c b3p_c unit
xc3n  sp_c b3n_c unit
xz3c  b3p_c b3n_c vdd closed_gate
rz3c  b3p_c vro   {rdc}
xcap  vvg  bap_c large
xdapc bap_c wp_c vdd closed_gate_lvt
xcan  vvg  ban_c large
xdanc ban_c wn_c vdd closed_gate_lvt

* ------------------------------------------------------------------------------
* Reference op-amp, (d) before F2k+1: reset closed, C1 at zero, C2 and C3 off
* the summing node
* ------------------------------------------------------------------------------

xibd  ib_d vbias reference_feed
xd    vdd 0 sp_d sn_d op_d on_d ib_d vref 0 0 ph1 ph2 opamp_fd
xpd   op_d on_d wp_d wn_d xd.vcs xd.vctrl ib_d probes target=0.45
xsdp  sn_d wp_d vdd closed_gate
xsdn  sp_d wn_d vdd closed_gate
xd1p  sn_d b1p_d unit
xd1n  sp_d b1n_d unit
xz1d  b1p_d b1n_d vdd closed_gate
rz1d  b1p_d vro   {rdc}

* ------------------------------------------------------------------------------
* Reference op-amp, (d) after F2k+1: C1 alone as feedback, nearly unity gain
* ------------------------------------------------------------------------------

xibf  ib_f vbias reference_feed
xf    vdd 0 sp_f sn_f op_f on_f ib_f vref 0 0 ph1 ph2 opamp_fd
xpf   op_f on_f wp_f wn_f xf.vcs xf.vctrl ib_f probes target=0.45
rfp   wp_f  sn_f  {rdc}
rfn   wn_f  sp_f  {rdc}
xf1p  sn_f b1p_f unit
xo1pf b1p_f wp_f vdd closed_gate
xf1n  sp_f b1n_f unit
xo1nf b1n_f wn_f vdd closed_gate

* ------------------------------------------------------------------------------
* Integrator op-amp, precharge: crossed unity gain through S_ug, Ca on the
* reference output, comparator on the outputs
* ------------------------------------------------------------------------------

xibp  ib_p vbias integrator_feed
xp    vdd 0 sp_p sn_p op_p on_p ib_p vref vref 0 ph1 ph2 opamp_fd
xpp   op_p on_p wp_p wn_p xp.vcs xp.vctrl ib_p probes target=0.75
xspp  sn_p wp_p vdd closed_gate_lvt
xspn  sp_p wn_p vdd closed_gate_lvt
xcap1 sn_p bap_p large
xdapp bap_p vro vdd closed_gate_lvt
xcan1 sp_p ban_p large
xdanp ban_p vro vdd closed_gate_lvt
xxpp  sp_p 0 kick
xxpn  sn_p 0 kick
xkpp  wp_p 0 comparator_load
xkpn  wn_p 0 comparator_load

* ------------------------------------------------------------------------------
* Integrator op-amp, integrate: Cf as feedback, its top plate on the summing
* node through S_cf, Ca at zero, comparator on the outputs
* ------------------------------------------------------------------------------

xibi  ib_i vbias integrator_feed
xi    vdd 0 sp_i sn_i op_i on_i ib_i vref vref 0 ph1 ph2 opamp_fd
xpi   op_i on_i wp_i wn_i xi.vcs xi.vctrl ib_i probes target=0.75
rip   wp_i  sn_i  {rdc}
rin   wn_i  sp_i  {rdc}
xfip  bfp_i wp_i large
xsfpi sn_i bfp_i vdd closed_gate_lvt
xfin  bfn_i wn_i large
xsfni sp_i bfn_i vdd closed_gate_lvt
xxip  sp_i 0 kick
xxin  sn_i 0 kick
xaip  sn_i bap_i large
xzapi bap_i vzero_i vdd closed_gate_lvt
xain  sp_i ban_i large
xzani ban_i vzero_i vdd closed_gate_lvt
xvz0i vzero_i 0 unit
xvz1i vzero_i 0 unit
xvz2i vzero_i 0 unit
xvz3i vzero_i 0 unit
rzi   vzero_i vro {rdc}
xkip  wp_i 0 comparator_load
xkin  wn_i 0 comparator_load

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* Without these hints the operating point fails gmin and source stepping at
* ss_cold and falls back to a transient one. That run ends before the CMFB
* has settled through rcm, and left the reference outputs 0.2 V above their
* target, where the feedback switches are nearly off. The hints are the
* settled ss_cold levels, taken from VDD where a node hangs from it.

.nodeset v(op_a)=0.45 v(on_a)=0.45 v(sp_a)=0.45 v(sn_a)=0.45 v(xa.vctrl)=0.6 v(xa.vcs)=0.6 v(xa.cst)=0.6
+ v(xa.xp)={vdd-1.08} v(xa.xn)={vdd-1.08} v(xa.zp)={vdd-1.08} v(xa.zn)={vdd-1.08} v(xa.rz1)={vdd-1.08}
+ v(xa.rzg)={vdd-0.45} v(xa.vbpc)={vdd-1.14} v(xa.fp)=0.38 v(xa.fn)=0.38
.nodeset v(op_r)=0.45 v(on_r)=0.45 v(sp_r)=0.45 v(sn_r)=0.45 v(xr.vctrl)=0.6 v(xr.vcs)=0.6 v(xr.cst)=0.6
+ v(xr.xp)={vdd-1.08} v(xr.xn)={vdd-1.08} v(xr.zp)={vdd-1.08} v(xr.zn)={vdd-1.08} v(xr.rz1)={vdd-1.08}
+ v(xr.rzg)={vdd-0.45} v(xr.vbpc)={vdd-1.14} v(xr.fp)=0.38 v(xr.fn)=0.38
.nodeset v(op_b)=0.45 v(on_b)=0.45 v(sp_b)=0.45 v(sn_b)=0.45 v(xb.vctrl)=0.6 v(xb.vcs)=0.6 v(xb.cst)=0.6
+ v(xb.xp)={vdd-1.08} v(xb.xn)={vdd-1.08} v(xb.zp)={vdd-1.08} v(xb.zn)={vdd-1.08} v(xb.rz1)={vdd-1.08}
+ v(xb.rzg)={vdd-0.45} v(xb.vbpc)={vdd-1.14} v(xb.fp)=0.38 v(xb.fn)=0.38
.nodeset v(op_c)=0.45 v(on_c)=0.45 v(sp_c)=0.45 v(sn_c)=0.45 v(xc.vctrl)=0.6 v(xc.vcs)=0.6 v(xc.cst)=0.6
+ v(xc.xp)={vdd-1.08} v(xc.xn)={vdd-1.08} v(xc.zp)={vdd-1.08} v(xc.zn)={vdd-1.08} v(xc.rz1)={vdd-1.08}
+ v(xc.rzg)={vdd-0.45} v(xc.vbpc)={vdd-1.14} v(xc.fp)=0.38 v(xc.fn)=0.38
.nodeset v(op_d)=0.45 v(on_d)=0.45 v(sp_d)=0.45 v(sn_d)=0.45 v(xd.vctrl)=0.6 v(xd.vcs)=0.6 v(xd.cst)=0.6
+ v(xd.xp)={vdd-1.08} v(xd.xn)={vdd-1.08} v(xd.zp)={vdd-1.08} v(xd.zn)={vdd-1.08} v(xd.rz1)={vdd-1.08}
+ v(xd.rzg)={vdd-0.45} v(xd.vbpc)={vdd-1.14} v(xd.fp)=0.38 v(xd.fn)=0.38
.nodeset v(op_f)=0.45 v(on_f)=0.45 v(sp_f)=0.45 v(sn_f)=0.45 v(xf.vctrl)=0.6 v(xf.vcs)=0.6 v(xf.cst)=0.6
+ v(xf.xp)={vdd-1.08} v(xf.xn)={vdd-1.08} v(xf.zp)={vdd-1.08} v(xf.zn)={vdd-1.08} v(xf.rz1)={vdd-1.08}
+ v(xf.rzg)={vdd-0.45} v(xf.vbpc)={vdd-1.14} v(xf.fp)=0.38 v(xf.fn)=0.38
.nodeset v(op_p)=0.75 v(on_p)=0.75 v(sp_p)=0.75 v(sn_p)=0.75 v(xp.vctrl)=0.6 v(xp.vcs)=0.6 v(xp.cst)=0.6
+ v(xp.xp)={vdd-1.08} v(xp.xn)={vdd-1.08} v(xp.zp)={vdd-1.08} v(xp.zn)={vdd-1.08} v(xp.rz1)={vdd-1.08}
+ v(xp.rzg)={vdd-0.45} v(xp.vbpc)={vdd-1.14} v(xp.fp)=0.38 v(xp.fn)=0.38
.nodeset v(op_i)=0.75 v(on_i)=0.75 v(sp_i)=0.75 v(sn_i)=0.75 v(xi.vctrl)=0.6 v(xi.vcs)=0.6 v(xi.cst)=0.6
+ v(xi.xp)={vdd-1.08} v(xi.xn)={vdd-1.08} v(xi.zp)={vdd-1.08} v(xi.zn)={vdd-1.08} v(xi.rz1)={vdd-1.08}
+ v(xi.rzg)={vdd-0.45} v(xi.vbpc)={vdd-1.14} v(xi.fp)=0.38 v(xi.fn)=0.38
