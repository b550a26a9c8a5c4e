<!-- ------------------------------------------------------------------------------
     reference_quarter.md : attempts at the Vr/4 row
     ------------------------------------------------------------------------------ -->

# Attempts at reference_quarter

The row holds Vr/4 within ±0.25 LSB of its ideal value over 8 fixed-seed
mismatch draws at every corner (refnet.quarter_error_lsb). Every figure below
is from refnet with the refnet core extracted and the other blocks on their
schematics. As in the attempts at reference_zero_residual, each change of
device type or count changes the mismatch draws, so a sample number is not
the same draw from one attempt to the next.

## 1 Design as landed

In the last CI run, sample 7 at ss_cold gave -0.2815 LSB and the other draws
lay within -0.16 and +0.04 LSB. Sample 7 has an op-amp offset of -1.35 mV and
a common-mode excursion of 67 mV, so neither sets it. This run was not
repeated here. The same mechanism as the zero residual was the suspect: the
P to N spread of the charge and resistance of minimum nfet_01v8 switches
while the top plates of C2 and C3 leave the summing node (see
reference_zero_residual.md, sections 1 to 3).

## 2 Attempts

The three changes were the ones made for the zero residual, each kept in the
next. The table gives the range over the eight draws at ss_cold.

| Attempt | Change | Vr/2 (LSB) | Vr/4 (LSB) | Vr/8 (LSB) | cm_excursion_mv |
|---|---|---|---|---|---|
| 1 | top plate switches on nfet_01v8_lvt | -0.0106 to +0.0161 | -0.1257 to +0.1073 | -0.2091 to +0.1434 | 50.2 to 64.7 |
| 2 | bottom plate lines lag by about 2.5 ns | -0.0097 to +0.0026 | -0.0886 to +0.0711 | -0.1224 to +0.0699 | 40.1 to 53.2 |
| 3 | output switches on nfet_01v8_lvt | -0.0077 to +0.0064 | -0.0351 to +0.0002 | -0.0591 to -0.0167 | 38.9 to 55.2 |

The worst Vr/4 was sample 8 (-0.1257 LSB) in attempt 1, sample 3 (-0.0886)
in attempt 2 and sample 2 (-0.0351) in attempt 3. Each draw took 71 to 84 s,
139 to 148 s and 118 to 138 s of analysis in the three runs, on a shared
machine.

## 3 Kept design at every corner

Attempt 3 is kept. The table gives its range over the eight draws at each
corner.

| Corner | Vr/2 (LSB) | Vr/4 (LSB) | Vr/8 (LSB) | cm_excursion_mv | Worst Vr/4 draw |
|---|---|---|---|---|---|
| tt | -0.0097 to +0.0025 | -0.0277 to -0.0018 | -0.0593 to -0.0213 | 60.5 to 79.0 | sample 2 |
| ss_cold | -0.0077 to +0.0064 | -0.0351 to +0.0002 | -0.0591 to -0.0167 | 38.9 to 55.2 | sample 2 |
| ff_hot | -0.0155 to -0.0010 | -0.0292 to -0.0044 | -0.0594 to -0.0231 | 100.2 to 118.1 | sample 2 |

The row is met at all three corners. Vr/8 lies 0.02 to 0.06 LSB low in
every draw at every corner. Its cause was not looked for.
