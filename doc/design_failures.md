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
still started through junction leakage within 100 us, so the first planted
fault passed. A 1.8 pF capacitor on the start node (C1) then held ng low
through the ramp, so that only M10 could start the core. That capacitor had
no other purpose, and a design is not made larger so that a fault gets
caught. Without it the source settles in 17.4, 18.8 and 13.0 us at tt,
ss_cold and ff_hot (bias_startup), and a 0.1 V supply step gives the same
current transient with or without it (bias_supply_step, 1.8 pF: 443, 391 and
383%; without: 450, 448 and 437% of the final change at tt, ss_cold and
ff_hot), so C1 is removed. An open start-up device is still not caught,
because leakage starts the source on its own. The planted fault is now a
drain of M10 labelled ng instead of pg, which holds M2's gate low: settle_us
is 150 at tt and ss_cold. At ff_hot that slip still starts (13.0 us).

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

**Common-mode charge of Ca kept by Cf.** With the zero node, the 0.45 pC per
side that Ca's bottoms give up at R1 stayed on Cf, and every F2k lifted the
integrator's outputs to about 1.42 V (see section 4). Cx, 0.25 pF per side
from each summing node to a node that an inverter steps from VSS to VDD as
S_IN opens at R1, returns that charge at the same edge. The integrator's
output common mode then stays within 3 mV of 0.75 V at the end of every half
period through a conversion (convert, tt, code 1015, schematic), and the
summing nodes stay at 0.75 V. Cx follows VDD, so 1.7 and 1.9 V leave 25 mV
of common mode on Cf, which the CMFB removes. The rail margin still fails,
now on the op-amps' overshoot at R1 (outputs at 1.42 and 0.013 V for a
settled 1.19 and 0.31 V) and the reference outputs at R3, which belong to
the op-amp.

**S_cf moved to the summing node.** With the common mode held, the earlier
objection to S_cf on the summing node is gone, and there its charge no
longer depends on the residue. Cf's top plate now floats through the
unity-gain half, and its bottom plate stays on the output. The error that one
S_cf opening and closing leaves on the held residue, summed over the nine
steps, fell from +0.811 to -0.019 LSB at ff_hot and from +0.22 to -0.13 LSB
at tt (convert, code 1015, schematic, read from the residue just before
R2k+2 and just before R2k+3). The first two steps dominate what is left, and
they follow the op-amp's settling from the unity-gain half.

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

**Strobe delay outside the resolved window at the passive crossings.** The
latch fires when the 40 fF MIM capacitor CD has been discharged by MDS, whose
current is a copy of bias_vt's Vgs/R current, so the delay follows the poly
resistor, the MIM capacitor and the threshold together. The bench
strobe_delay (bias_vt and the comparator alone, strobed once with 1 mV at the
input, schematic, no mismatch) gave these delays from STROBE to FIREB. The
rows with resistors and capacitors at different levels were run with plain
ngspice on the same deck and the kit's mixed res and cap corner files,
because signoff sets both to one level; the others are `signoff sim
signoff/extra/long.toml strobe_delay --corner NAME`.

| Process, temperature, supply | Resistors, capacitors | Delay |
|---|---|---|
| tt, 27 C, 1.8 V | typical | 545 ns |
| ss, -20 C, 1.7 V | high, high (ss_cold) | 618 ns |
| ss, -20 C, 1.7 V | low, high | 435 ns |
| ss, -20 C, 1.7 V | low, low (passives low) | 335 ns |
| ff, 85 C, 1.9 V | low, low (ff_hot) | 484 ns |
| ff, 85 C, 1.9 V | high, low | 711 ns |
| ff, 85 C, 1.9 V | low, high | 630 ns |
| ff, 85 C, 1.9 V | high, high (passives high) | 925 ns |

The resistor alone moves the delay by a factor of 1.47 and the capacitor by
1.30. An NMOS gate capacitor of 2.4 by 2 um in place of CD, in inversion over
the whole swing, takes out the capacitor's part (same deck, comparator
netlist edited by hand, not kept): 499 ns at tt, 494 ns at
ss_cold, 508 ns at ff_hot, 746 ns with passives high. With passives low it
still fires at 348 ns, because the resistor and the threshold move the Vgs/R
current in the same direction there. The spread of 348 to 746 ns is wider
than the bench's resolved window (400 to 752 ns after the strobe) in ratio,
so no size of that capacitor fits both crossings, and CD stays a MIM
capacitor. A delay that fits needs a current that does not follow the poly
resistor, or a firing timed from the clock, which changes the plan's timing.
Both crossings keep every decision in agreement with the preamp. With
passives high the latch fires 117 ns before the logic takes its output, half
a period (1042 ns) after the strobe.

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

## 8 Reference network layout (refnet_core)

**Reset switch straps as a feedback capacitor.** In the first drawing the
source and drain straps of each transmission gate ran side by side, 0.21 um
apart, through 27 um of tracks. The reset switch alone put 3.1 fF between
OUTP and SUMP, an extra feedback capacitor, and refnet at tt over 8 draws gave
Vr/2 from -1.16 to -1.04 LSB (extracted). The straps now sit 0.9 um either side
of the gate with a VSS shield between them and between columns, and every
track runs between VSS shield tracks; OUTP to SUMP fell to 0.44 fF.

**C3 and C4 tops with unequal loads.** With each track only as long as its
users, t3p carried 30.7 fF and t4p 25.7 fF to VSS. C3 and C4 split their
charge while both tops float, so the tops must match. Every track now spans
the whole block, and the P and N tracks alternate, so that each strap and each
riser crosses the same tracks of both sides and the crossings cancel between
them. t3p and t4p now differ by less than 0.5 fF.

**A floating top beside a summing-node wire.** Putting the two tops of a gap
next to each other, to keep bottoms away from floating tops, set t4 beside t2
with one shield between; t4 moves with its bottom while t2 is on the summing
node. Without mismatch at tt, Vr/2 went from -0.017 to -0.125 LSB (refnet,
extracted). The gap order is back to bottom, top, bottom, top, with two shields
between neighbours (Vr/2 -0.033 LSB).

**Source-drain metal of the switches.** Each transmission gate couples its own
two nets by about 0.22 fF through the metal and local interconnect over its
contacts. Placing 0.45 fF across the four top switches of each side of the
schematic moved Vr/4 and Vr/8 by -0.112 and -0.110 LSB at tt without mismatch,
as much as the extraction did (-0.110 and -0.116). A met1 plate of each net
under a met2 plate of the other side's partner (OUTP and SUMN, t2p, t3p and
t4p with SUMN, t3p with t4n, and their mirrors) now cancels the differential
coupling to within 0.03 fF, and refnet without mismatch at tt gives +0.018,
-0.002 and -0.019 LSB for Vr/2, Vr/4 and Vr/8 (schematic: +0.000, +0.003,
+0.005).

**MIM spacing to other metal3.** Magic's rule capm.11 keeps unrelated metal3
1.34 um from every capm, so the gaps between units had to widen before any
wire could pass beside a unit.

**Magic exits 0 after a script error.** A Tcl error ends the script but not
with a failing status, so make layout also requires the DRC count line in the
log, which only a complete run prints.

**A gate line under one side's wire.** The wires from the array cross the
PMOS gate lines on their way to the tracks. B34_OUT_GP ran under the wires of
t4p and b4p but over no N wire, because the P and N units were not mirrored
alike, and put 0.04 to 0.08 fF more on t4p than on t4n. The PMOS gate lines
now span the block, and the array's pitch puts every wire over a shield
between switch columns.

**Point-mirrored array, unequal P and N wiring.** The first array held C1 to
C4 of both sides in two active rows, N turned through 180 degrees from P. Each
unit's P and N copies then sat in different rows with wires 20 um apart in
length, and the summing nodes differed by 6 fF to VSS, the bottoms by 5 fF.
refnet_zero at tt without mismatch left -178 uV in the first reference
(schematic: +0.2 uV), and over 8 draws the worst residual was 214 uV. The
array is now one active row of eight units between dummies, N mirrored about
the centre line, so that every P wire has an N mirror. The zero shorts sat
next to the C4 top switches, which gave b1p a summing-node strap beside it
and b1n none; the top plate switches now sit outermost.

**P tracks below their N partners.** With the P and N tracks alternating,
each P track lies one place lower, so its wires are longer, and the P top
plates still carried 0.5 to 1.2 fF more to VSS than the N ones. Those
differences alone, added to the schematic with equal loads on both sides,
gave -59 uV in the first reference of refnet_zero at tt without mismatch,
as the extraction did (-57 uV). The N top plate tracks now run on past the
block by 2.7 to 6.7 um, which levels the loads within 0.002 fF; refnet_zero
without mismatch gives +1.0 to -4.3 uV (extracted; schematic +0.2 to -2.0 uV).

**Zero residual over draws.** With the drawn core the sequence leaves no
systematic residual, but the spread over draws is wider than on the
schematic: refnet_zero at tt gives worst residuals from 5.3 to 229.8 uV over
16 draws, sigma 91 uV for the ninth reference (extracted), against 21.5 to
114.6 uV and 54 uV over 8 draws on the schematic. The schematic with the
extracted loads added to each top and bottom plate keeps the schematic's
spread (25.0 to 108.9 uV over 8 draws), so the loads to VSS are not the
cause. The cause is not found yet, and reference_zero_residual stays unmet.

## 9 Converter numerics

**Latch firings stepped over in the converter benches.** At ff_hot, convert
turned input code 512 into 519. Decisions 8 to 10 came out high while the
preamp output just before each firing was -0.40 to -0.49 V. The latch's
nodes hold a few femtocoulombs, under ngspice's chgtol of 10 fC, so the
truncation-error control does not see the regeneration (with chgtol at
0.1 fC alone every firing is resolved, at twice the run time). The steps
that crossed the firings were 11 to 25 ns long. benches/converter_decisions.sp,
which every converting bench includes, first placed a breakpoint every 7.5 ns
from 400 to 752 ns after each strobe. The step after a breakpoint restarts at
a tenth of the spacing, so each firing is resolved. That grid has since given
way to a sine on a spare capacitor over the same window, which holds the
steps under about 6.5 ns with fewer points (section 13). The latch fires about
488 ns after its strobe at ff_hot and 620 ns at ss_cold. Each bench prints
decision_faults, the number of decisions whose code bit disagrees with the
sign of PP - PN as FIREB crosses 0.9 VDD, counting also any firing outside
the window. Project rows hold it at 0.

The settings below were run on convert at ff_hot, input code 512, and the
kept one against the landed step control at ss_cold, input code 700. Each
ran on one core of a machine shared with other simulations (load average 7
to 11 on 8 cores), so the CPU times carry about 30% of noise, while the
timepoint and iteration counts do not depend on the load. Where the landed
deck steps over a firing, its code changes with any small edit (519, then
528 once the measures were added).

| Setting | Corner, input | Code | decision_faults | Timepoints | Iterations | CPU s |
|---|---|---|---|---|---|---|
| 40 ns cap, landed deck | ff_hot, 512 | 519 | 3, from the waveforms | | | 127 |
| 40 ns cap, with the measures | ff_hot, 512 | 528 | 1 | 8774 | 36885 | 178 |
| chgtol 1e-16 | ff_hot, 512 | 512 | 0 | | | 287 |
| breakpoints every 5.3 ns, 400 to 650 ns | ff_hot, 512 | 512 | 0 | | | 139 |
| breakpoints every 7.5 ns, 400 to 752 ns (kept, later replaced) | ff_hot, 512 | 512 | 0 | 11063 | 41672 | 138 to 186 |
| 40 ns cap, with the measures | ss_cold, 700 | 700 | 0 | 9476 | 38818 | 160 |
| breakpoints every 7.5 ns, 400 to 752 ns (kept, later replaced) | ss_cold, 700 | 700 | 0 | 11875 | 44369 | 178 to 198 |

**Supply bench code.** With the logic's kit cells as their own extracted
layouts and every firing resolved, supply converts input 700 to 700 at tt
with no decision fault. The 693 of finding 21 came from a run whose firings
were not resolved.

**First transfer 1.1 LSB large near full scale.** At tt, inputs 8 and 1015
convert to 9 and 1014, and the first transfer moves the residue by 1.13 LSB
more than Vr/2 (convert, tt, schematic). The reference is not the cause: at
F2, when Ca is sampled, REFP - REFN reads 450.108 mV in the converter and
450.002 mV in refnet. Cf is. S_cf opens at R2 and leaves Cf's free plate
floating with r0 across it, and S_ug then joins each summing node to an
integrator output that still holds r0. The summing nodes swing from -0.03 to
1.49 V, so the free plate of Cfn reaches 2.22 V at R2 + 80 ns. The PMOS of
S_cf, with its gate at VDD, then conducts, and Cf loses 1.6 mV of its
885 mV between R2 + 50 ns and R2 + 150 ns. With the PMOS halves of S_cf
removed from a copy of the netlist, Cf keeps its charge within 0.2 mV and
the first-transfer error at input 8 is -0.03 LSB. Near mid-scale r0 is small
and the error is 0.016 LSB (input 512, tt). Not fixed yet: the free plate
must stay within the rails, or S_cf must not conduct above VDD, while r0 is
held. In copies of the netlist at tt, input 8, the error is +0.26 LSB with
the PMOS of S_cf as pfet_01v8_hvt and +0.15 LSB with it at L = 0.5 um. Neither
is run at the other corners or judged for the switch's on-resistance yet.

**Reference not settled at F2 at ss_cold near full scale.** When S_ug closes
at R2, the integrator goes to unity gain from r0, and the step reaches the
reference outputs through Ca. At input 8 they swing from -0.03 to 1.16 V.
At tt the reference is back within 0.06 LSB by F2, but at ss_cold REFP - REFN
still reads 452.59 mV at F2 - 10 ns (+1.47 LSB), and the integrator's summing
nodes are still 2.4 mV apart (convert, ss_cold, input 8, schematic). Input 8
converts to 8 there only because these errors and Cf's loss partly cancel
(first-transfer error +0.87 LSB). refnet does not see this, because its Ca
works into an ideal 0.75 V virtual ground. With the converter's own load in
refnet_rig.sp instead (the integrator op-amp with Cf and the comparator,
input at code 8, every decision low), refnet reads Vr/2 at F2 - 10 ns as
450.117 mV at tt and 452.883 mV at ss_cold, close to the converter's
450.108 and 452.593 mV (nominal devices). That load is not committed,
because refnet reads each reference just before R2k+1, and under the real
load the reference moves after F2, when Ca is already sampled, by up to
100 mV, which the converter does not take: Vr/2 would read -0.24 LSB at tt
and +3.46 LSB at ss_cold. The load needs the reads moved to F2k - 10 ns, and
it triples refnet's run time (35 s to 107 s at tt). Not fixed yet.

**First transfer read at the firing.** With the op-amp of section 10,
first_transfer_error_lsb read +0.60 LSB at tt for code 1015 and -0.61 for
code 8, taken from the residues at the first two firings. The residue then
still carries the kick of the strobe and of EQ's release, which decays over
the 500 ns before the latch fires (886.5 mV at the first firing against a
held 884.9 mV, convert, tt, code 1015). That kick follows the residue's sign,
so it moves no decision, and the transfer itself is a held, settled
quantity. The residues are now read 10 ns before each strobe, which gives
-0.198 LSB at tt for code 8 (convert, schematic). The kick at each of the two
firings is printed as kick_at_firing0_lsb and kick_at_firing1_lsb (-0.89 and
-0.09 LSB there).

## 10 Op-amp across corners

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

## 11 Measurement code

**Phase margin of a loop below unity.** opamp_loop took the first frequency
at which the loop gain was below unity as the crossing. A loop below unity
at every frequency, as a broken feedback path gives, then printed a margin
made up from the first two points (31.8 degrees on a known loop of gain 0.5),
which a different loop could have turned into a pass. The known-answer test
of the margin code found it. The crossing must now come from above, and such
a loop prints 0.

## 12 Op-amp layout (opamp_fd)

**MIM keep-out around the top plate wire.** The first drawing took each
capacitor's top plate down on met3 1.0 um left of the plate, and Magic found
218 capm.11 errors (unrelated met3 within 1.34 um of a MIM). The wire now
leaves 1.8 um left of the plate. Band n-wells that started 0.1 um above the
device wells left notches between units (49 nwell.2a errors); the band well
now starts at the lowest device well.

**Every track to one channel.** In the first drawing every net that needed a
column ran on met2 to a channel of met3 columns right of the widest row, and
the capacitors sat in one row 230 um wide, so every such track ran the full
width of the block. The fold nodes carried 135 fF and 116 fF, the
first-stage outputs 138 fF and 123 fF, with 26 fF between xp and xn and
35 fF between fp and fn. opamp_loop with the main line's deck gave 33.4
degrees at ss_cold (extracted) against 49.8 on the schematic, both with
17 um Miller capacitors. Splitting the
capacitors into two rows, a 1.0 um track pitch and a 2.0 um column pitch
gave 35.4 degrees. Each net's column now stands at the mean of its users,
clear of the other columns and of the capacitor rows, so its tracks stay
short. The fold nodes fell to about 35 fF and the first-stage outputs to
about 40 fF.

**Phase margin left to the wiring.** With the schematic's own caps replaced
one group at a time by the extracted ones (opamp_loop of branch opamp,
ff_hot, schematic plus extracted capacitors, with 17 um Miller capacitors
and 8 tail units), the caps on fp, fn, tail, xp and xn alone took state (r) from 66.0 to 58.3 degrees, the whole loss, and
those on the bias nets alone to 64.5. Rows ordered so that the fold, output
and Rz nets stay local and devices 0.7 um apart gave little more. With the
sizes of branch opamp (tail 6, loads 6, 16 um Miller capacitors) and that
branch's opamp_loop the extracted op-amp keeps 56.5 degrees at tt, 56.9 at
ss_cold and 57.9 at ff_hot, 5 to 6 degrees below the schematic (61.2, 61.4
and 63.7). Closer margins would need a denser placement (shared diffusion
between units), which is not tried.

**Output common mode moved by the CMFB top plate wiring.** The twelve target
units are 2.09 um squares, about 9 fF each, and their common top plate cst is
switched between IBIAS and vcs. With cst on a met2 track in the capacitor
band and a column beside the row, it carried 23 fF to VSS. convert at tt,
code 700, gave 701 with opamp_rail_margin at 0.089 V (extracted op-amp and
refnet core) against 700 and 0.168 V with the op-amp's schematic, and both
reference outputs ran 50 to 80 mV lower over the whole conversion.
The tops now join on a met4 line above the row, with one met3 column in the
gap at its centre, the units sit 1.5 um apart, and cst and vcs take the
tracks next to their switch rows. cst carries 10 fF to VSS, and the same run
gives 701 and 0.139 V. The upper ends of both reference outputs now agree
with the schematic run within 11 mV (refp 0.650 V against 0.661 V, refn
0.471 V against 0.468 V), but refn still dips to 0.139 V against 0.168 V, so
opamp_rail_margin stays missed with the extracted op-amp. The cause of the
remaining dip is not traced. The 5 to 6 degrees of phase margin that the
wiring costs are a candidate.

**Unsettled operating point in the main line's opamp_loop.** That deck
reaches its operating point only through ngspice's transient fallback. On
two drawings that differ only in the capacitor band it gave 56.4 and 38.4
degrees at ss_cold (state (r) 77.7 and 38.4), while the deck of branch
opamp, which starts from a real operating point, gave 56.3 and 56.5. The
phase margin figures above are from that deck.

**Phase margin of the extracted op-amp in the precharge state.** With Cx on
the integrator's summing nodes in opamp_loop's precharge state, the extracted
op-amp gave 52.8 degrees at ss_cold (state p), against 56.5 and 57.9 at tt
and ff_hot. Rz was narrowed from 2.6 to 2.2 um, which raises Rz*gm2 from 2.6
to about 3.1 at ss_cold and moves the left-half-plane zero down. The
extracted op-amp then gives 61.3, 57.5 and 61.7 degrees at tt, ss_cold and
ff_hot (opamp_loop, every state), with the gain unchanged.

**Offset with the extracted op-amp in the converter.** With the drawn
op-amp's extraction in every bench, all 24 conversions came out 1 to 3 LSB
high (convert, tt, ss_cold and ff_hot, refnet core extracted), and four of
them had a decision outside the firing window. With the op-amp's schematic
and the same sizes, codes 8 and 512 at tt, 8 at ss_cold and 150 at ff_hot
convert exactly. The error is the same sign at every input, so it acts as an
offset that the comparator's auto-zero does not hold. The cause is not found;
the first suspect is a difference between the P and N halves of the
extraction in the CMFB or on the summing nodes, which the opamp_loop bench,
driven differentially, does not show. The converter benches keep the
op-amp's schematic until it is found.


At tt, code 512, the extraction converts to 514 (bit b1), while the residue
10 ns before the first strobe agrees with the schematic run's within 15 uV
and the first transfer stays at +0.146 LSB. The error therefore builds up in
the later steps, not at the first transfer.

## 13 CI run time

**Shorter lead-in moves the rail margin.** A lead-in of 6.25 clocks, as in
the supply bench, halved the run of convert at tt, code 512 (53 s against
135 s of one core), but the rail margin fell from 0.184 to 0.109 V. The
integrator's common mode is still settling from the operating point, where
the CMFB capacitors hold no charge, when the conversion starts. The lead-in
stays at 10.25 clocks.

**Device bypass moves the first transfer.** KLU with device bypass cut the
same run to 85 s with the code and rail margin unchanged, but at ss_cold,
code 1015, the first transfer moved to +0.002 LSB, against -0.063 LSB at
reltol 1e-4 with 10 ns steps and -0.056 LSB with KLU alone. The converter
benches use KLU without bypass.

**Device bypass in the comparator search.** comparator_az with KLU and
device bypass ran about a quarter faster, and its offset moved by 0.3 uV at
tt, sample 5. In the CI run that followed, ff_hot sample 8 read -6.8 mV
against 0.49 mV or less for every draw without bypass, and the known-answer
tests of the search failed on the changed deck. The bench is back on the
sparse solver without bypass.

**Where the run time goes.** The figures below come from single runs of the
decks that signoff sim writes, copied with the seed of the draw set, each on
one thread while the machine ran other simulations (load average about 7 on
8 cores). CPU times are user seconds and carry about 20% of noise from the
load. Timepoint and iteration counts do not depend on the load.

| Bench, corner, input | CPU s | Accepted points | Rejected points | Iterations | Device load |
|---|---|---|---|---|---|
| convert, tt, 512 | 210 | 10054 | 2160 | 45713 | 163 of 208 s |
| convert_fast, tt, 512 | 210 | 9294 | 2155 | 44094 | 164 of 208 s |
| comparator_az, tt, sample 1 | 53 | 12669 | 3142 | 50932 | 37 of 53 s |

A conversion costs the same at 960 kHz as at 480 kHz, because the time steps
follow the clock edges and the firings, whose number is the same, and not the
simulated time. ngspice lowers trtol to 1 for the whole circuit when XSPICE
devices are present (the log says so), and after every clock edge the logic's
buffers and the switches take 75 to 100 steps of 30 ps to 1 ns, while between
edges the steps reach the 40 ns cap. In convert at tt, code 512, the 10.25
clocks of lead-in hold 2130 of the points (21%), the breakpoint grid of
converter_decisions.sp added about 225 points to each strobe period (22%), and
the half clock after the code is read holds 97 (1%). convert_fast at ss_cold
and ff_hot took 145 to 192 s against 172 to 208 s for convert, and no
time-step collapse was seen around a late firing. The difference between the
two benches in the CI log comes from the load.

comparator_az makes one transient per draw. The search runs inside it and
needs no reruns: each decision takes four half periods, after a lead-in of 15
half periods. Every half period takes 230 to 280 points (reltol 1e-4, trtol 1,
steps near 4 ns under the 10 ns cap). The search's final step of 39 uV is
fine enough for the 0.9 mV limit, and its range only has to exceed the limit.

A cut is kept only where every printed figure of a changed bench stays within
its tolerance at tt, ss_cold and ff_hot: codes, decision_faults and
undecided_decisions unchanged, first_transfer_error_lsb within 0.01 LSB,
rail_margin_v within 2 mV, each comparator offset within 1 uV, and the
figures read at the instant of a firing (firing times, preamp outputs,
kick_at_firing) within 5 ns, 20 mV and 0.02 LSB.

**Search of comparator_az shortened.** The search now makes six decisions
from a first step of 1.25 mV instead of eight from 5 mV. The grid of flip
points (odd multiples of 39 uV from the same starting vt) is unchanged, and
the range is +-2.46 mV, so a draw beyond it prints no figure and fails. The
run is 39 half periods instead of 47. Over eight draws at each of tt, ss_cold
and ff_hot, every offset agreed with the eight-decision search within 0.18 uV,
and undecided_decisions was unchanged (0 at tt and ff_hot, 1 in every ss_cold
draw). The mean CPU time per draw fell from 49.4 s (18 draws) to 39.3 s
(24 draws). The search tests now place their flip points within the range,
and two new cases check that a flip point beyond it on either side prints no
figure.

**Last half clock of the converter benches dropped.** Every converter bench
now stops 20 ns after the code is read, where it stopped half a clock later.
Nothing is measured there, and the run up to that point is unchanged: every
printed figure of convert at tt, code 512, and at ff_hot, code 1015, was
equal to the last digit. The run has about 1% fewer points.

**Breakpoint grid replaced by a sine.** The grid of 47 breakpoints from 400
to 752.5 ns after each strobe cost about 225 points a strobe, because the step
restarts at a tenth of the spacing after every breakpoint. A sine of 18 MHz
on a spare 1 pF capacitor, switched on over the same window, holds the steps
under about 6.5 ns through the ordinary step control instead (at most 6.3 ns
on the sine alone in a small deck). The window, and with it the firings that
decision_faults counts as outside, is unchanged. The table gives the accepted
points of convert with the grid and with the sine and the earlier end.

| Corner | Code 8 | Code 512 | Code 1015 |
|---|---|---|---|
| tt | 10104, then 9163 | 10054, then 9131 | 10094, then 9161 |
| ss_cold | 9936, then 9009 | 9884, then 8932 | 9960, then 8990 |
| ff_hot | 9838, then 8934 | 9804, then 8875 | 9853, then 8925 |

Over these nine runs the codes and decision_faults were unchanged (0
everywhere), first_transfer_error_lsb moved by at most 0.0005 LSB,
rail_margin_v by at most 0.14 mV, and each op-amp extreme by at most 0.7 mV.
The figures read at the instant of firing move most, because they fall on a
fast edge: the firing times by at most 2.6 ns, the preamp outputs by at most
16 mV and kick_at_firing1_lsb by at most 0.011 LSB.

supply at tt (input 700) took 4659 points against 6365, with current_ua at
26.9692 against 26.9698 uA and code_error_lsb at 0.0013 in both.
convert_fast at the same nine points took 7925 to 8398 points against 8866 to
9401. Its judged figures, code_error_lsb and decision_faults, were unchanged
at all nine (every code at tt and ss_cold still reads 0, and codes 512 and
1015 there still count 9 or 10 faults). Its other figures
come from a converter that does not settle at 960 kHz and moved more than
those of convert: first_transfer_error_lsb by up to 0.067 LSB (tt, code 1015,
where it reads 28.8 LSB) and rail_margin_v by up to 4.8 mV (ss_cold, code
1015, where an integrator output comes within 28 mV of ground). No row holds
those two figures of convert_fast.

convert_powerup (input 700) took 10401 points against 11319 at tt, 10202
against 11155 at ss_cold and 10033 against 10952 at ff_hot, with the code,
decision_faults, the first transfer (within 0.0002 LSB) and the rail margin
(within 0.7 mV) kept, and kick_at_firing within 0.011 LSB.

**Estimate of the CI run.** The last CI run's bench times, scaled by these
ratios, sum to about 219 CPU-minutes: comparator_az by 0.80 (CPU per draw),
convert by 0.91, convert_fast by 0.89, convert_powerup by 0.92 and supply by
0.73 (accepted points), the other benches unchanged. Scaled from the CI run
that summed 224 instead, the sum is about 199. The aim of 190 is not reached.
What remains of each converter run is set by the clock edges at trtol 1 and
by the lead-in, which the first paragraph of this section keeps.

**Cuts tried and not kept.** Each setting below was run on the same decks
with and without it, and moved a figure beyond its tolerance or saved nothing.

| Setting | Runs | CPU s, before and after | What moved |
|---|---|---|---|
| xtrtol 7 in the converter benches, giving back the default trtol | convert at tt, code 512, ss_cold, codes 512 and 1015, ff_hot, codes 8, 512 and 1015 | 172 to 210, then 78 to 101 | at ff_hot, codes 8 and 1015 read 1 LSB off with decision 7 taken against -67 mV of preamp (decision_faults 1); first transfer at ss_cold from -0.052 to -0.014 LSB (code 1015) and from 0.085 to 0.063 LSB (code 512); rail margin at ff_hot 1.9 mV lower |
| KLU without device bypass in comparator_az, six decisions | 8 draws at each corner | 39, then 25 | five of the eight ss_cold draws moved, by -16 to +47 uV and off the search grid; tt and ff_hot within 0.7 uV |
| comparator_az lead-in of 11 half periods instead of 15, six decisions | tt, samples 1 to 6, then stopped | 39, then 29 | tt sample 1 moved by one search step, from -0.2147 to -0.2929 mV |
| A unity copy of the latch nodes LP and LN onto 1 nF in place of the breakpoint grid, so that the step control sees the regeneration | convert, tt, 512 and ff_hot, 1015 | 148 and 176, then 154 and 173 | every firing resolved (decision_faults 0), rail margin 1.8 mV higher at tt, and no time saved |

The decision faults with xtrtol 7 came with the breakpoint grid in place, so
the grid alone does not make up for the looser step control.

## 14 Reference network switches

**Threshold spread of the top plate switches.** refnet_zero at tt left 270 uV
in the worst of 8 draws (extracted core). In that draw the whole residual
came from the threshold mismatch of the ten top plate NMOS switches (reset,
t2s, t3s, t4s and t34 of each side): with it set to zero in a copy of the
deck, and every other draw kept, the residual fell below 5 uV. The kit gives
a minimum nfet_01v8 a threshold spread of about 56 mV, so the P and N
switches leave channel charges that differ by tens of attoCoulombs on the
summing node and on the floating tops of C2 to C4. The top plate switches
now use nfet_01v8_lvt (about 22 mV).

**Output switch resistance while a top plate opens.** With the top plate
switches on nfet_01v8_lvt, the worst draw still read 309 uV, and 280 uV of it
came from the switches of C1 and C2. At R2k+1 the gate edge kicks the top
plates, the kick reaches the bottom plates through the unit capacitors, and
it settles back to the output through the output switches while t2s and t3s
are still opening. The P and N output switches differed by about 7% in
resistance, so C2 kept a different part of the kick on each side (88 uV in
one draw). Making the bottom plate lines lag by 2.5 ns brought the worst draw
to 151 uV but did not remove it. The output switches b1o to b4o now use
nfet_01v8_lvt as well, and refnet_zero at tt gives 4.5 to 39.9 uV over the 8
draws, still above the 20 uV row (doc/attempts/reference_zero_residual.md).

**Placed drivers that overlap.** With two lag inverters in front of each
bottom plate driver, the drivers of the first column reached the column of
the complement drivers, and xschem netlisted refnet_drivers with exit status
10. The complement drivers moved further right.

**Gate nets named after the lag.** The first driver with a lag named its
gate nets after the lagged line (B1_OUT_LAG_GN), which renamed ports of
refnet_core in the regenerated schematic, against the layout's labels. It
was seen in the schematic's diff before any run. The gate nets keep the
line's own name.

## 15 Extracted op-amp in the converter

**References stored against the CMFB phase edge.** With the drawn op-amp's
extraction, convert at tt turned input code 512 into 514. The residue steps
followed the references, which came out 130 to 240 uV large from Vr/2 on
(REFP - REFN 10 ns before each F2k, against -25 to -123 uV with the op-amp's
schematic). refnet_zero at tt without mismatch showed the same error alone:
+104, +164, +136 ... +0.6 uV for the nine references (schematic +0.5 to
-3.2 uV). The reference output took about +0.2 mV every time the reset switch
opened (F0 and each F2k+1), with the summing nodes back at 0 uV, so C1 kept a
charge. PH1 and PH2 are the clock and its complement, so the op-amp's CMFB
drivers switched at the same edge, and their lines moved 3 ns after it, while
the reset gate was still falling (3 to 5 ns). Their coupling into the
op-amp was not the same on both sides: zn to d2a 7.86 fF against zp to d1a
0.27 fF, sap to d1a 5.06 fF against san to d2a 0.62 fF, because driver 1 sat
beside the P switches and driver 2, which swings the other way, beside the
N switches, and their columns ran next to zn and sap for about 90 um. At
F3 + 3 ns the summing nodes stood 237 uV apart and the outputs 1.5 mV. With
every capacitor between a phase line and another net removed from the
extraction, refnet_zero gave -0.6 to +11.5 uV, and with PH1 and PH2 delayed by an
ideal 15 ns into the reference op-amp alone, -5.9 to +8.2 uV. The cause is the
coincidence of the CMFB's switching with the opening of the summing-node
switches, made differential by the wiring.

**Layout symmetry alone fell short.** Mirrored N capacitors (flipped cells,
since the generator draws the top plate left of centre), the phase lines'
tracks behind the body track, the drivers together at the centre of the
switch rows and gate-capacitance delay loads in place of the MIM units
brought every phase line's coupling into a P or N net under 0.35 fF, but
refnet_zero still gave +62 to +121 uV (tt, extracted). The CMFB's own kick,
through the sense node and the bottom plates, is then the larger part, and
rows centred on one axis with mirrored columns gave +131 to +261 uV.

**Whole-phase delay.** Two long-L inverters and a gate load in front of each
driver make every CMFB switch move 40 to 80 ns after the clock edge (tt), well
after the reset and S_ug have opened. refnet_zero then gives +5 to +19 uV (tt,
extracted, no mismatch), the schematic is unchanged (+0.6 to -3.2 uV), and
convert at tt turns code 512 into 512. Seven conversions at the three
corners then come within 1 LSB, with the misses of other rows listed in the
attempts at the converter with the drawn op-amp extracted (section 4). The
change leaves opamp_loop without a direct operating point at ss_cold. Its
transient fallback leaves state (r)'s outputs at 0.63 V instead of 0.449 V,
and the margin there reads 50.4 degrees, against 84.9 for the same drawing
without the delay stage, so signoff/opamp.toml fails.
A slow NAND pull-up instead of the delay stage gave +6 to -5 uV, but its
switches then opened after the other phase's closed (overlap of about 5 ns),
and it lost the direct operating point as well, as did an RC delay through an
always-on gate. The op-amp is therefore kept as signed off, and the converter
benches keep its schematic, until opamp_loop starts from a solution that does
not depend on the driver's topology.

## 16 Op-amp at the passive-low crossing

**Phase margin with the bias that bias_vt gives.** opamp_loop fed every
op-amp an ideal 0.5 uA, and the drawn op-amp was judged only at tt, ss_cold
and ff_hot. At ss, -20 C, 1.7 V with resistors and capacitors low
(ss_cold_passive_low), bias_vt gives each op-amp 0.689 uA, because its Vgs/R
reference follows the low poly resistor, and the low MIM lowers the Miller
capacitors. The crossover of the integrator's precharge state rises from 2.4
to 4.1 MHz, and the extracted op-amp gives 52.6 degrees there against 57.8 at
ss_cold (opamp_loop, extracted, bias from bias_vt). Removing the drawn wiring
of one net pair at a time from a copy of the extraction showed the
first-stage outputs xp and xn worth 2.9 degrees and the fold nodes 1.6. Their
largest parts are the gates of the ten output units on each side and the P
and N tracks that run side by side (xp to xn 6.4 fF, fp to fn 5.2 fF).

The op-amp benches now take their bias from bias_vt, and signoff/opamp.toml
judges the drawn op-amp at this crossing with the current that bias_vt gives
at each corner. The row is not met there, and it stays in signoff/pending.

**Changes that were tried and dropped.** Each change below was drawn,
extracted and run in opamp_loop at the crossing, and where its margin was
worth it, in convert on the schematic (code 8 unless named). The op-amp as built gives -0.167 LSB of
first transfer at tt, code 8, and -0.068 at ss_cold.

| Change | Crossing (degrees) | Dropped because |
|---|---|---|
| Rz 1.8 um wide | 58.6 | state (d) after F2k+1 falls to 54.1 degrees at ff_hot, where the loop stays near unity above the zero |
| Rz 1.5 um | 63.7 | the same state falls to 45.0 degrees at ff_hot_low |
| Rz 2.0 um | 55.4 | ff_hot, codes 8 and 1015, each take one decision against the preamp |
| Cc 18 um | 60.6 | not run in convert, because Cc 17 um already took the first transfer past its limit |
| Cc 17 um, Rz 2.0 um | 59.7 | first transfer -0.41 LSB at ss_cold, codes 8 and 1015 |
| Output units 0.8 by 0.5 um | 56.0 | ff_hot, code 1015, takes decision 7 high against -112 mV of preamp; first transfer -0.21 LSB at tt |
| The same with Rz 2.0 um | 59.2 | first transfer -0.28 LSB at tt and ff_hot, and a decision against the preamp at ff_hot |
| 12 output units a side | 56.1 | first transfer -0.21 LSB at ss_cold |
| 12 output units, Rz 2.64 um | 51.3 | the margin |
| Input pair 8 um wide | 54.2 | the margin |
| P and N units of the sink, load and output rows mirrored about the row's centre, then rows centred on one axis | 54.7 | refnet_zero with the drawn op-amp (tt, no mismatch) reads 962 uV against 148 uV, because the column search put OUTN's column beside a CMFB phase line (9.6 fF against 2.1) |
| Output units 1.2 by 0.75 um, and an empty track before fn, xp and xn | 55.1 | ff_hot, codes 511 and 512, take decision 10 against 298 mV of preamp |

The last change came closest. Its extracted op-amp gives 55.1 degrees at the
crossing, 59.8 at ss_cold, 64.5 at tt and 66.0 at ff_hot, and at least 63.9
at ss_hot_low, ff_hot_low and ss_cold_high (opamp_loop_corner_bias). The output gates fall from 71
to 40 fF at ss_cold with Rz*gm2 unchanged (3.07 at ss_cold, 4.44 at ff_hot),
the P and N couplings fall to 4.0 and 3.0 fF without moving a column, and
refnet_zero with the drawn op-amp is unchanged (148.5 uV). In a whole run of
signoff/sporit.toml's converter rows, 22 of the 24 conversions were exact,
the first transfer stayed within -0.177 to +0.049 LSB and the rail margin at
0.122 V or more, but ff_hot, codes 511 and 512, each took its last decision
against the preamp.

The first transfer is read half a period after R1, while the integrator is
still settling from the input step with a time constant of about 110 ns
(convert, tt, code 8, residue sampled every 50 ns), so every change to the
zero or to the integrator's bandwidth moves it. The decisions against the
preamp are the stepping over the latch's firing that the converter benches
still show at ff_hot, not the op-amp. Every schematic change that was run at
ff_hot moved them, so the op-amp cannot change until those benches resolve
every firing.

**Bias nodesets in opamp_loop.** The first deck with bias_vt set nodesets on
its nodes at the typical levels. At ss_cold_high they sent the operating
point to gmin and source stepping and then a transient one, with the
reference outputs 0.33 V high, and state (r) read 59.2 degrees against 68.6.
Without them every corner solves directly on the designed branch.
