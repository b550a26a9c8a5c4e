<!-- ------------------------------------------------------------------------------
     convert_extracted_opamp.md : the converter with the drawn op-amp
     ------------------------------------------------------------------------------ -->

# Attempts at the converter with the drawn op-amp extracted

The convert row holds each of eight static inputs within ±1 LSB of its ideal
code at every corner.

## 1 Sizes of Cc and Rz
 With the drawn op-amp extracted, input code 8 converts to 10 at
ss_cold, and its first transfer is 0.73 LSB too large (first_transfer_error_lsb,
residues read before the strobes). At R2 S_ug
joins each integrator summing node to an output that still holds r0, and
through Ca that step kicks the reference outputs. At ss_cold the reference
op-amp has not settled again by F2, when Ca is sampled (REFP - REFN reads
452.6 mV at F2 - 10 ns for 450 mV in convert at ss_cold, code 8, with the
first op-amp on the schematic). The kick follows r0, so the error is largest at the ends of the
range.

Each attempt below traded the op-amp's Miller capacitor Cc and its tracking
Rz, whose width sets Rz*gm2, against the phase margin of the precharge state
(opamp_loop, state p, with Cx on the summing nodes), which limits at ss_cold.
All figures are from the extracted op-amp and refnet core at ss_cold
(convert at input code 8; opamp_loop).

| Attempt | Rz width | Cc side | Code 8 gives | First transfer | Phase margin (ss_cold) |
|---|---|---|---|---|---|
| 1 | 2.6 um | 16 um | 10 | +1.25 LSB | 52.8 degrees |
| 2 | 2.2 um | 14 um | 9 | -0.36 LSB | 48.9 degrees |
| 3 | 2.4 um | 15 um | 9 | +0.21 LSB | 50.9 degrees (54.7 at tt) |
| kept | 2.2 um | 16 um | 10 | +0.73 LSB | 57.5 degrees |

No size meets both rows at ss_cold. The kept sizes meet opamp_phase_margin
at every corner and in every state. A whole run with them then showed codes
1 to 3 LSB high at all three corners, tt included (convert, 24 runs), so the
converter benches keep the op-amp's schematic, with which codes 8 and 512 at
tt, 8 at ss_cold and 150 at ff_hot convert exactly and the first transfer
stays within 0.17 LSB (convert, refnet core extracted). The cause of the
offset with the extraction is not found. The next step is in the sequence, not
the sizes: Ca's bottoms stay on zero for the first part of R2k, while S_ug
pulls the summing nodes to the output, and join the reference only then, so
the reference sees Ca's precharge charge alone. That moves the plan's
timing, so it needs its own review.

## 2 Cause

The error was traced in convert at tt, input code 512, with the op-amp's
schematic and its extraction in two copies of the same deck. The residue 10 ns
before each strobe, the reference sampled by Ca (REFP - REFN 10 ns before
each F2k) and the summing nodes were read step by step. The table gives the
error of each reference against Vr/2^k.

| Reference | Schematic (uV) | Extracted (uV) |
|---|---|---|
| Vr/2 | +12 | +244 |
| Vr/4 | -60 | +209 |
| Vr/8 | -114 | +224 |
| Vr/16 | -123 | +207 |
| Vr/32 | -104 | +183 |
| Vr/64 | -78 | +162 |
| Vr/128 | -55 | +147 |
| Vr/256 | -38 | +136 |
| Vr/512 | -25 | +135 |

From the second transfer on, each residue step follows its reference within
10 uV. The integrator adds less: its held residue moves by -172 and -121 uV
in the first two steps and by about -27 uV in each later one, against -36 to
+55 uV on the schematic. Before the ninth decision the residue was -1.94 mV
with the extraction and -3.22 mV with the schematic (ideal -2.64 mV), and
with the extraction that decision came out high (b1). refnet_zero
at tt without mismatch shows it alone: the nine references read +104, +164,
+136, +92, +56, +32, +15, +6 and +0.6 uV (schematic +0.5 to -3.2 uV). The
output takes about +0.2 mV whenever the reset switch opens (F0, F2k+1), with
the summing nodes back at 0 uV, so C1 keeps a charge.

PH1 and PH2 are the clock and its complement, so the CMFB drivers of the
op-amp switch at the same edges. 3 ns after F3, with the reset gate still at
VDD (it falls from 3 to 5 ns), the summing nodes of the reference op-amp stood
237 uV apart, the outputs 1.5 mV and the Miller nodes 3.2 mV. The extraction
couples the driver lines into the P and N halves unequally (zn to d2a 7.86 fF
against zp to d1a 0.27 fF, sap to d1a 5.06 fF against san to d2a 0.62 fF),
because driver 1 sits beside the P switches and driver 2, which swings the
other way, beside the N switches, and the d2a and zn columns ran side by side
for about 90 um. Two changes to copies of the extracted netlist confirm it
(refnet_zero, tt, no mismatch):

| Change to the extraction | References (uV) |
|---|---|
| none | +0.6 to +164 |
| every capacitor from a phase line to another net removed | -0.6 to +11.5 |
| only zn-d2a and zp-d1a removed | -117 to -288 |
| PH1 and PH2 into the reference op-amp delayed by an ideal 15 ns | -5.9 to +8.2 |

The summing nodes carry 3.9 and 3.4 fF, the first-stage outputs 38.9 and
41.5 fF, the fold nodes 29.3 and 31.9 fF and the Miller nodes 44.8 and
46.7 fF (P and N), none of them coupled to a phase line, and the sense and
bottom plates differ by 1 to 3 fF. Those differences alone moved no
reference by more than 12 uV.

## 3 Attempts at the cause

Each attempt below was drawn, passed DRC and LVS, and was run in refnet_zero
at tt without mismatch (extracted op-amp and refnet core).

| Attempt | Change | References (uV) |
|---|---|---|
| 4 | N capacitors mirrored as flipped cells, phase tracks behind the body track, phase columns 3 um from the others | -15 to -112 |
| 5 | as 4, the delay MIMs moved to the target row, P and N columns on their own sides, 5 and 10 um between phase and other columns | +151 to +333 |
| 6 | both drivers at the centre of the switch rows, gate-capacitance delay loads | +62 to +121 |
| 7 | as 6, rows centred on one axis, P and N tracks side by side, columns mirrored | +131 to +261 |
| 8 | as 6, each phase delayed by two long-L inverters before its driver | +5 to +19 |
| 9 | as 6, long NAND pull-up instead of the delay stage | -5 to +6 |

In attempt 6 every phase line couples less than 0.35 fF into a P or N net,
but the CMFB's own switching still disturbs the outputs as the reset opens
(-0.6 mV at F3 + 4 ns), so symmetry alone does not reach 20 uV. Attempt 8
moves every CMFB switch 40 to 80 ns after the edge at tt and leaves the
schematic's references unchanged (+0.6 to -3.2 uV). Attempt 9 opened the
switches 30 ns after the edge, after the other phase's had closed at 25 ns,
so it breaks the CMFB's break-before-make.

## 4 Converter with the whole-phase delay

With attempt 8, convert ran with the op-amp's extraction (refnet core
extracted, other blocks schematic). The table gives every run. The CPU time
of the two tt runs at codes 8 and 512 was not kept.

| Corner | Input | code_error_lsb | decision_faults | first_transfer_error_lsb | rail_margin_v | CPU s |
|---|---|---|---|---|---|---|
| tt | 8 | +1 | 0 | -0.110 | 0.143 | |
| tt | 512 | 0 | 0 | +0.032 | 0.187 | |
| tt | 1015 | +1 | 0 | -0.116 | 0.143 | 240 |
| ss_cold | 8 | +1 | 0 | +0.598 | 0.157 | 234 |
| ss_cold | 1015 | 0 | 0 | +0.512 | 0.157 | 226 |
| ff_hot | 8 | +1 | 0 | -0.109 | 0.116 | 240 |
| ff_hot | 1015 | 0 | 1 | -0.126 | 0.118 | 255 |

Every code is within the convert row. The first transfer still misses at
ss_cold (section 1), the rail margin misses at tt and ff_hot, and at ff_hot,
code 1015, decision 7 went against a preamp output of +75 mV inside the
firing window. With the op-amp's schematic, rail_margin_v at tt, code 512,
was 0.184 V against 0.187 V here.

The delay stage also left opamp_loop without a direct operating point at
ss_cold (gmin and source stepping fail), and its transient fallback leaves
state (r)'s outputs at 0.63 V instead of 0.449 V, so that state reads 50.4
degrees (84.9 with the direct solution of attempt 6). A delay through an
always-on gate and a gate load, and the long pull-up of attempt 9, lost the
direct solution in the same way, and nodesets at attempt 6's solution in a
copy of the bench did not bring it back. signoff/opamp.toml then fails its
phase-margin row, so the op-amp stays as signed off and the converter benches
keep its schematic. The whole-phase delay is the fix to carry forward once
opamp_loop reaches its operating point without the transient fallback.

