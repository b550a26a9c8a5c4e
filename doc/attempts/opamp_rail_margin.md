<!-- ------------------------------------------------------------------------------
     opamp_rail_margin.md : attempts at the op-amp rail margin row
     ------------------------------------------------------------------------------ -->

# Attempts at opamp_rail_margin

The row holds the least distance of either op-amp's outputs from a rail
through a conversion at 0.15 V or more, at every corner and the eight
inputs. Each attempt below names the run that judged it, on the schematic.

## 1 Zero node

Ca's bottoms were first zeroed by shorting them together at the input's
0.9 V common mode, which lifted the reference outputs to 0.95 V at R2. A 2 pF
zero node, emptied while tracking, brought the zeroed pair to 0.45 V. The
kick moved from R2 to F2, where Cf's kept common-mode charge lifted the
integrator's outputs to about 1.42 V. Best figure: -0.066 V at tt (convert,
every input).

## 2 S_cf on the summing node, before the common-mode fix

S_cf was moved to the summing node so that its charge would not follow the
residue. The free plate then fell to within 20 mV of VSS at full scale,
because the summing nodes sat 0.3 V below the outputs while integrating, and
code 8 converted to 16 at tt. Dropped.

## 3 Cx returns Ca's common-mode charge, S_cf on the summing node

Cx, 0.25 pF per side stepped from VSS to VDD as the zero switch makes at R1,
returns Ca's common-mode charge, so Cf holds none and the integrator stays at
0.75 V. With it, S_cf moved to the summing node again. The rail margin rose
from -0.066 to +0.0135 V at tt (convert, codes 8 and 1015) with the first
op-amp. The rest is the op-amps' overshoot at R1 and the reference outputs at
the first reset. The op-amp of section 10 of the design notes (CMFB on the
output sinks, tracking Rz) brought it to 0.085 V at tt and 0.106 V at
ss_cold (convert, codes 700 and 1015).

## 4 Figures after the last change

FINAL
