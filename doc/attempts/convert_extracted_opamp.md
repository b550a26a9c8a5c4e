<!-- ------------------------------------------------------------------------------
     convert_extracted_opamp.md : the converter with the drawn op-amp
     ------------------------------------------------------------------------------ -->

# Attempts at the converter with the drawn op-amp extracted

The convert row holds each of eight static inputs within ±1 LSB of its ideal
code at every corner. With the drawn op-amp extracted, input code 8 converts to 10 at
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
