* ------------------------------------------------------------------------------
* sporit_core.sp : analog core of the converter
* ------------------------------------------------------------------------------
* Hand-written. The wire loads are estimates for a core of about 300 um by
* 250 um in met1 and met2 at 0.1 fF/um, until the core is drawn.

.subckt sporit_core VDD VSS VINP VINN VREF PH1 PH2
+ S_IN S_ZERO S_DIR S_CROSS S_UG S_CF AZ EQ STROBE
+ REF_RESET B1_VR B1_ZERO B1_OUT B2_VR B2_ZERO B2_OUT B34_OUT T23_SUM T4_SUM
+ COMP VALID

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

xbias VDD VSS ib_ref ib_int ib_cmp bias_vt

* ------------------------------------------------------------------------------
* Reference network and its op-amp
* ------------------------------------------------------------------------------
* The op-amp's outputs sit at 0.45 V: VCMA = VREF, VCMB = VCMC = VSS. Each
* summing node of refnet is the inverting input of its own side.

xrefdrv VDD VSS REF_RESET B1_VR B1_ZERO B1_OUT B2_VR B2_ZERO B2_OUT B34_OUT T23_SUM T4_SUM
+ ref_reset_gn ref_reset_gp b1_vr_gn b1_vr_gp b1_zero_gn b1_zero_gp
+ b1_out_gn b1_out_gp b2_vr_gn b2_vr_gp b2_zero_gn b2_zero_gp
+ b2_out_gn b2_out_gp b34_out_gn b34_out_gp t23_sum_gn t23_sum_gp
+ t4_sum_gn t4_sum_gp b34_out_inv_gn b34_out_inv_gp t23_sum_inv_gn t23_sum_inv_gp refnet_drivers
xrefnet VDD VSS ref_sump ref_sumn refp refn VREF
+ ref_reset_gn ref_reset_gp b1_vr_gn b1_vr_gp b1_zero_gn b1_zero_gp
+ b1_out_gn b1_out_gp b2_vr_gn b2_vr_gp b2_zero_gn b2_zero_gp
+ b2_out_gn b2_out_gp b34_out_gn b34_out_gp t23_sum_gn t23_sum_gp
+ t4_sum_gn t4_sum_gp b34_out_inv_gn b34_out_inv_gp t23_sum_inv_gn t23_sum_inv_gp refnet_core
xrefamp VDD VSS ref_sumn ref_sump refp refn ib_ref VREF VSS VSS PH1 PH2 opamp_fd

* ------------------------------------------------------------------------------
* Sampler and integrator
* ------------------------------------------------------------------------------
* The integrator's outputs sit at 0.75 V: VCMA = VCMB = VREF, VCMC = VSS.
* Moving a Ca bottom plate by dV moves the opposite output by -dV, so the
* residue is V(int_outn) - V(int_outp), which the comparator's INP reads.

xsampler VDD VSS VINP VINN refp refn int_sump int_sumn int_outp int_outn
+ S_IN S_ZERO S_DIR S_CROSS S_UG S_CF sampler
xintamp VDD VSS int_sump int_sumn int_outp int_outn ib_int VREF VREF VSS PH1 PH2 opamp_fd

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

xcomp VDD VSS int_outn int_outp ib_cmp AZ EQ STROBE COMP comp_outn VALID comparator

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* The refnet core's extraction carries its own part of each net it holds;
* these estimate the wiring between blocks.
cw_refp     refp     VSS 40f
cw_refn     refn     VSS 40f
cw_int_sump int_sump VSS 10f
cw_int_sumn int_sumn VSS 10f
cw_int_outp int_outp VSS 30f
cw_int_outn int_outn VSS 30f
cw_ib_ref   ib_ref   VSS 20f
cw_ib_int   ib_int   VSS 20f
cw_ib_cmp   ib_cmp   VSS 20f

* Gate lines from refnet_drivers to the drawn core, about 50 um each
cw_ref_reset_gn     ref_reset_gn     VSS 5f
cw_ref_reset_gp     ref_reset_gp     VSS 5f
cw_b1_vr_gn         b1_vr_gn         VSS 5f
cw_b1_vr_gp         b1_vr_gp         VSS 5f
cw_b1_zero_gn       b1_zero_gn       VSS 5f
cw_b1_zero_gp       b1_zero_gp       VSS 5f
cw_b1_out_gn        b1_out_gn        VSS 5f
cw_b1_out_gp        b1_out_gp        VSS 5f
cw_b2_vr_gn         b2_vr_gn         VSS 5f
cw_b2_vr_gp         b2_vr_gp         VSS 5f
cw_b2_zero_gn       b2_zero_gn       VSS 5f
cw_b2_zero_gp       b2_zero_gp       VSS 5f
cw_b2_out_gn        b2_out_gn        VSS 5f
cw_b2_out_gp        b2_out_gp        VSS 5f
cw_b34_out_gn       b34_out_gn       VSS 5f
cw_b34_out_gp       b34_out_gp       VSS 5f
cw_t23_sum_gn       t23_sum_gn       VSS 5f
cw_t23_sum_gp       t23_sum_gp       VSS 5f
cw_t4_sum_gn        t4_sum_gn        VSS 5f
cw_t4_sum_gp        t4_sum_gp        VSS 5f
cw_b34_out_inv_gn   b34_out_inv_gn   VSS 5f
cw_b34_out_inv_gp   b34_out_inv_gp   VSS 5f
cw_t23_sum_inv_gn   t23_sum_inv_gn   VSS 5f
cw_t23_sum_inv_gp   t23_sum_inv_gp   VSS 5f

.ends sporit_core
