<!-- ------------------------------------------------------------------------------
     design_failures.md : design failures met, with cause and fix
     ------------------------------------------------------------------------------ -->

# Sporit design failures

Each failure below was met in a simulation or a build of this project. The
cause and the fix follow, with the bench that shows it now.

## 1 Logic and cosimulation

**Garbage on the upper control lines.** With the logic's outputs as one
36-bit vector, d_cosim drove the lines above bit 31 with values unrelated to
the logic. The shim between ngspice and the Verilator model shifts an int by
the bit index, so only 32 output bits can be carried. The complementary lines
were merged into single lines with their complements made by the transistor
drivers, and the output vector is now 32 bits.

**Reversed port order.** The first runs read the clock on the VALID input.
d_cosim's port lists run from the most significant bit down, the opposite of
the order first written in the bench. The lists in benches/converter_rig.sp
now run from bit 31 (EOC) to bit 0 (PH1).

**Library with no name.** vlnggen names its library after the first .v file,
and the sources are .sv, so it wrote a file named `.so`. The Makefile moves it
to build/cosim/sporit_cosim.so.

**PH1 merged with CLK.** Yosys joined the output PH1 to the input CLK, and the
first gate-level netlist had no driver on PH1, so the supply bench saw a port
driven from the bench's clock source. tools/gates_to_spice.py now places a
buffer on every output that Yosys aliases to another port.

## 2 Current reference (bias_vt)

**Drift over temperature.** The first Vgs/R source had a regular-threshold
M1 and moved by 35% from -20 to 85 C. M1 is now a pfet_01v8_lvt near its
zero-temperature-coefficient point, and final_ratio holds at 1.000 at every
corner (bias_startup).

**No headroom at 1.7 V.** With regular-threshold M1 and M2 the source had no
operating point at ss and 1.7 V. Both are low-threshold now.

**Start-up fault not caught.** With the start-up device left open, the source
still started through junction leakage within 100 us, so the planted fault
passed. A 1.8 pF capacitor on the start node, a narrower M2 and L = 8 mirrors
remove the leakage path, and the source now stays off without the start-up
device (fault bias_startup_open gives settle_us = 150).

**Mirror mismatch.** With W = 2, L = 2 mirrors the outputs spread by 6.3%
(sigma) over mismatch. W = 8, L = 8 brings this to 3.3%.

**Settling never found.** The first bench took settle_us from the last
crossing of a 10% band. A source that never starts has no crossing, and the
measure failed and kept an old value. The bench now reports the end of its
window, 150 us, when the current never enters the band.

## 3 Sampler and integrator

**Reference outputs pulled to 0.95 V at R2.** The first whole-converter run
at tt gave code 512 for input code 700. Ca's bottoms were zeroed by shorting
them together, so the zeroed pair sat at the input's common mode of 0.9 V.
At R2 the crossbar joined this pair to the reference outputs at 0.45 V, and
the charge lifted both outputs and, through C1 and C2, both summing nodes of
the reference op-amp to about 1 V, where its PMOS input pair turns off. The
integrator, precharging on the same Ca, followed, and neither op-amp settled
within the half period. A 2 pF zero node (vzero) was added to the sampler. It
is emptied to VSS while tracking, and at R1 both Ca bottoms join it, so the
zeroed pair sits at half the input's common mode, which is the reference's
0.45 V. The zero stays exact, because both bottoms end on one node. Input
code 700 then converted to 700 (convert, tt, schematic).

**Cf lost charge at full scale.** Input code 8 converted to 34 at tt. S_cf
joins Cf's free plate to the output, and opens there at R2k, so the charge
that its gates leave on the plate follows the output level (about 1 mV of
residue per volt of output for the first gates), and the low-threshold PMOS
came within 0.3 V of conducting while the plate floated at up to 1.5 V. The
PMOS of S_cf is now a regular-threshold device of minimum length, which
turns it off hard and halves its channel charge. Code 8 converts to 8 at tt,
and code 1015 converts to 1016 at ff_hot, where it gave 1018 before
(convert, schematic).

Moving S_cf to the summing node, where its charge would not depend on the
residue, was tried and dropped: the free plate then falls to within 20 mV of
VSS at full scale, because the summing node's common mode in the integrate
half sits 0.3 V below the output's, and code 8 converted to 16 at tt.

## 4 Op-amp (opamp_fd)

**Dead bias state at power-up.** With the supply ramped under both op-amps
in tracking, the reference op-amp's outputs settled 279 mV and the
integrator's 579 mV from their common mode (opamp_powerup, tt). The cascodes
on the IBIAS diode and on the vbp mirror take their gates from vcn, which is
made from vbp, so the bias has a state in which nothing flows; on the ramp
IBIAS rose to VDD and drove the output sinks hard. A long-channel start-up
device (MSU) from IBIAS to vcn lifts vcn while IBIAS sits high and is off once
the bias runs. Without it, the same bench gives the same errors again. The
latch with the outputs at VDD that the second review feared did not occur:
started with every output at VDD, the CMFB recovers at every corner.

**Phase margin in reference state (a) after R0.** With four units on the
summing node through the closed reset switch, about 2 pF load the output, and
the margin is 51.6 degrees at ff_hot (opamp_loop). Larger Miller capacitors
raise it (20 by 20 um gives 60.0 degrees, 18.5 by 18.5 um gives 55.9), but
they slow the op-amp's slewing, and at ss_cold input code 1015 then converted
to 945 and to 991 (convert, schematic). The capacitors stay at 17 by 17 um,
and row opamp_phase_margin is listed as pending at ff_hot. A longer zero
resistor was tried and dropped, because it cost margin in state (d) at
ss_cold.

**Common-mode kicks of Ca.** Ca samples the input at 0.9 V and works against
the reference at 0.45 V, so 0.45 pC of common-mode charge per side moves at
the first zero. With the zero node it enters the integrator's summing nodes,
which then sit about 0.3 V below the outputs while integrating, and Cf keeps
that difference. When S_cf closes at F2, the kept difference lifts the
integrator's outputs to 1.42 V and, through Ca, the reference outputs to
1.16 V, before both common-mode loops pull them back within the half period
(convert, tt, code 512). Codes are right at tt, but the outputs pass within
0.15 V of the rails, so row opamp_rail_margin is unmet and listed as pending.

## 5 Comparator

**Offset hidden by the bench's search range.** The first comparator_az runs
gave offsets of exactly +-1.98 mV, the limit of a search whose steps summed to
2 mV. The search now starts at 5 mV and covers +-9.96 mV, and a result at the
edge of the range prints no figure.

**Latch firing skipped by the time step.** With the default tolerances and a
50 ns step, the simulator stepped over the latch's firing, and the latch then
decided against several hundred mV at its input (ff_hot, seed 6, read
+5.59 mV against -0.20 mV in a strict run). The bench sets reltol=1e-4,
trtol=1 and abstol=1e-10, which matched the strict run on three draws.

**Auto-zero ended before the integrator settled.** At seven half periods from
the start, the integrator's common mode was still 0.85 V at tt and 0.94 V at
ss_cold, and a draw without mismatch read +7.6 mV at ss_cold. Auto-zero in the
bench now ends at fifteen half periods.

**No operating point at ss_cold.** An nfet_01v8 of W = 0.42 um and L = 20 um
has no operating point at ss and -20 C in ngspice. Every long NMOS unit is now
0.5 um wide.

**Asymmetric auto-zero range.** One common-mode hold node sat on one preamp
output and mirrored its current to the other, so the auxiliary pair covered
-15 to +45 mV. A draw with a -18.2 mV integrator offset drove an auxiliary
gate to 0.19 V and read 2.99 mV. The common-mode sinks are now split across
two hold nodes, one set from each output, which covers about +-32 mV.

**Residual offset of about 1/25 of the stored offset.** An 18 mV offset
stored by auto-zero still reads as 0.6 to 0.9 mV. The preamp outputs have no
common-mode feedback once EQ releases, and their common mode moves by about
0.4 V before the latch fires; with unequal currents on the two sides after
auto-zero, that move becomes a differential error. An NMOS cascode, no
common-mode refresh during EQ, larger hold capacitors and rebalanced EQ
switch charge were tried without success at first. The cause was found in
the strobe delay: while STROBE was low its starved node sat at 0 V with the
long current source in triode, and when STROBE rose the node jumped to
1.2 V and the channel charge kicked IBIAS up by 10 mV for about 400 ns. The
preamp loads followed, and unequal side currents turned the common-mode move
into a differential error. A keeper now holds the node high while STROBE is
low. Over 30 draws the offset is then -0.840 to +0.723 mV at ff_hot (5 draws
were outside +-0.9 mV before), -0.215 to +0.566 mV at tt and ss_cold
(comparator_az, schematic).

**Latch decision skipped at a 50 ns step.** At a 50 ns step the latch once
decided against -75 mV at its input, where 5 and 10 ns steps decided right.
The bench's step is now capped at 10 ns.

**Larger auxiliary pair dropped.** An auxiliary pair of 2 by 10 um cut the
residual of a stored offset to about 1/60, but pulled the preamp's output
common mode down to 0.49 V at ff_hot, where the latch's own offset showed
through: with mismatch, 5 of 30 draws were outside the limit.

## 6 Supply bench

**Too slow to finish.** With the logic as 3245 kit transistors, the first
supply bench ran at about 1 us of simulated time per minute. It had no step
cap (so ngspice capped steps at 5 ns), used the sparse solver, and led in for
10.5 clocks. A 40 ns cap, KLU, device bypass and a 6.5-clock lead-in bring it
to about 5 minutes, within 0.1% of the current of the 5 ns run.

**Logic PMOS without junction areas.** tools/gates_to_spice.py skipped widths
written with an exponent (w=1e+06u), the most common width of the kit's
cells. The pattern now takes exponents, and a test covers it.

## 7 Reference network

**Vr/4 and Vr/8 spread at ss_cold.** refnet at ss_cold gives Vr/4 errors
from -0.78 to +0.47 LSB over eight draws, while Vr/2 stays within 0.03 LSB.
In state (d) the reference op-amp is at unity gain through the reset switch,
and at ss_cold its output common mode is still at 0.29 V, against 0.45 V,
when the half period ends. The floating top plates of C2, whose bottoms sit
on the outputs, then fall to about 40 mV, within reach of the junctions of
their top switches, and the charge that they lose differs from draw to
draw. A 5 ns step cap gives the same error, so the cause is in the circuit.
Not fixed yet: the op-amp's common-mode loop at unity gain needs work, and
rows reference_quarter and reference_eighth are listed as pending.

## 8 Op-amp across corners

**Common mode of the reference op-amp at the first (d) state.** At ss_cold
the reset closed at R3 while both CMFB gate switches were open, the output
common mode rose to 1.10 V, and the CMFB, which acted on the first-stage PMOS
loads alone, drove them hard enough that the outputs fell near 0 V while the
first stage slewed through the Miller capacitors. Vr/4 then erred by up to
-0.78 LSB and Vr/8 by up to +0.60 LSB (refnet, ss_cold, 8 draws). The CMFB
gate now drives the ten output sinks of each side directly (about 50 uS a
side, no added current) and still trims the first-stage loads through MC,
which sets the first stage's common mode. The sense capacitors grew from
60 fF to 0.2 pF, because the twenty sink gates add about 0.2 pF to the CMFB
gate. The largest excursion of the output common mode from R0 to the last
reference is now a spike of 151 to 181 mV at the same reset closure, and Vr/4
and Vr/8 are within 0.11 LSB at every corner (refnet, 8 draws at each
corner, schematic).

**PMOS Rz with its gate two Vsg below VDD.** The first tracking Rz was a
triode PMOS whose gate sat one replica Vsg below a copy of the xp level. With
regular-threshold output devices that gate needs about 1.8 V of stacked Vsg,
so it sat at 8 mV at tt, Rz was nearly off, and the differential margin fell
to -18.7 degrees (opamp_loop, tt). Low-threshold output devices made it fit,
but at ff_hot they left the PMOS loads 0.25 V of Vds and the gain fell to
72.8 dB. Rz is now a triode NMOS whose gate sits one replica Vgs above the
copy of the xp level, which fits at every corner (1.25 V at ss_cold). In weak
inversion its conductance follows the replica current as gm2 follows the
output current, so Rz*gm2 is 2.6 at ss_cold, 3.1 at tt and 3.7 at ff_hot.

**Plateau above the zero in state (d) at ff_hot.** With Rz*gm2 near 4.9 at
ff_hot, the loop gain in state (d) after F2k+1 stayed near unity above the
zero, so it crossed at 20.6 MHz with 49.3 degrees. A larger Miller capacitor
alone did not move that crossing. A wider Rz (2.6 by 1 um) brought it to
89.4 degrees.

**Cascodes cut off at the input steps of R1 and R3.** At ss_cold the tail
mirror runs about 20% above its nominal current (2.38 uA for 2 uA, against
2.37 uA in each fold sink), and the input common-mode steps of R1 and R3
discharge the tail node through the pair, whose current then peaks at
7.9 uA. Both cascodes cut off, for 77 ns (MKP) and 111 ns (MKN) in all
(refnet, ss_cold, sample 2, schematic, with the drain currents saved). The
tail is now six units (1.5 uA) and the loads six units, so the first stage
still draws 4.5 uA, and with the whole tail in one side that side's cascode
keeps about 0.5 uA at ss_cold (0.75 uA nominal). The lower
gm1 took 16 by 16 um Miller capacitors (0.52 pF) to keep the slowest
crossing at 1.74 MHz (state (i), ss_cold). In the same run MKP now keeps at
least 0.36 uA, and MKN falls below 0.1 uA for 3.7 ns in all, at R1, where the
pair current still peaks at 6.8 uA. At ff_hot neither falls below 0.18 uA.
The R1 step is a common-mode step of the summing nodes, not a slew, and is
left open.

**Transient operating point in opamp_loop.** At ss_cold the operating point
failed gmin and source stepping under signoff's HSPICE compatibility mode and
fell back to a transient one, which ended before the common-mode path through
rcm (10 MOhm) had settled. The reference outputs were left near 0.65 V, where
the reset switch has 20 kOhm and S_ug 56 kOhm, so the feedback had a pole
near 3 MHz and the margins read 48 to 51 degrees. Nodesets at the settled
ss_cold levels (VDD-relative where a node hangs from VDD) now give a direct
Newton solution at tt and ss_cold and true gmin stepping at ff_hot, with the
outputs within 2 mV of their targets.
