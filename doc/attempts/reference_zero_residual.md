<!-- ------------------------------------------------------------------------------
     reference_zero_residual.md : attempts at the zero residual row
     ------------------------------------------------------------------------------ -->

# Attempts at reference_zero_residual

The row holds the worst residual of the nine references at 20 uV or less when
C1 and C2 sample zero wherever the logic would put them on +Vr
(refnet_zero.worst_residual_uv, tt, 8 fixed-seed mismatch draws). A constant
error e on every reference moves each transition by e times the sum of the
decisions, so the residual is a DNL term. Every figure below is from
refnet_zero at tt with the refnet core extracted and the other blocks on their
schematics.

Note that each change of device type or device count also changes the
mismatch draws. The kit's nfet_01v8_lvt takes its threshold draw in a
different place of the random sequence than nfet_01v8, and added driver
devices move the sequence for the core and the op-amp. A sample number is
therefore not the same draw from one attempt to the next, and the attempts
are compared on the spread over the eight draws.

## 1 Cause in the design as landed

The design as landed gave the following worst residuals per draw.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| worst residual (uV) | 270.2 | 135.6 | 20.8 | 19.8 | 60.0 | 21.5 | 84.0 | 79.2 |

Sample 1 was rerun alone from a copy of its deck with the summing nodes, the
top and bottom plates and the gate lines saved. Copies of the kit's device
subcircuits that draw the same random numbers but scale the threshold
mismatch by 0 or 1 were put on chosen devices, so that every other draw
stayed the same (the copy with 1 gave the landed figures exactly). With the
threshold mismatch of the ten top plate NMOS devices (reset, t2s, t3s, t4s
and t34 of each side) set to zero, the nine residuals fell from -84, -233,
-270 ... -238 uV to -0.3, -3.0, -1.5 ... +4.8 uV. Given one group at a time
its own mismatch, the ninth residual was -150 uV from the reset switches,
-102 uV from t2s, +24 uV from t3s and +3 uV from t4s (t4s gives -45 uV at
Vr/2 and fades over the divide steps), with about -12 uV left for t34.

The error is charge injection: the P to N spread of the channel charge of
minimum nfet_01v8 devices, whose threshold spread in the kit's model is about
56 mV at W 0.42 um and L 0.15 um. It is not clock feedthrough (the overlap
capacitances carry no mismatch), not a capacitor draw and not charge sharing
with a parasitic, since without the threshold mismatch of those ten devices
the residual is below 5 uV. At F0 the reset opens alone against the summing
node, at F1 t4s opens alone, and at each R2k+1 t2s and t3s leave C2 and C3
holding the charge that they leave behind.

Moving the bottom plate lines 1.5 ns later with an ideal digital delay in the
copied deck (a test only) changed the residuals of sample 1 to -78, -228,
-267 ... -241 uV, so the opening order at one edge did not set the error in
that draw.

## 2 Low-threshold top plate switches

The five top plate switches of each side were given nfet_01v8_lvt of the
same size, whose threshold spread is about 22 mV, a factor 2.6 below
nfet_01v8. The PMOS stayed as it was. The figures per draw follow.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| worst residual (uV) | 308.6 | 15.9 | 26.1 | 55.8 | 28.7 | 38.4 | 131.7 | 241.0 |

The spread of the ninth residual was 157 uV against 112 uV before. In
sample 1 of this attempt the top plate switches carried only 33 uV of the
309 uV: with their mismatch set to zero it read 276 uV, with the op-amp's
mismatch set to zero 306 uV, with the drivers' 319 uV, but with the bottom
plate switches' 30 uV. Of those, the switches of C1 gave about 195 uV, those
of C2 about 85 uV, and those of C3 and C4 none.

## 3 Bottom plate lines lag the top plate lines

In refnet_drivers every bottom plate line (b1_vr, b1_zero, b1_out, b2_vr,
b2_zero, b2_out, b34_out and its complement) passes two more inverters of
L 2 um, about 2.5 ns, so that at each edge the summing-node and top plate
switches are off before a bottom switch starts to open. The figures per draw
follow, with the low-threshold top switches kept.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| worst residual (uV) | 48.4 | 37.7 | 40.7 | 108.1 | 56.9 | 151.1 | 73.7 | 23.5 |

Sample 6 (151 uV) was taken apart in the same way. Without the top switches'
mismatch it read 130 uV, without the bottom switches' 20 uV, without that of
the +Vr switches 151 uV and without that of the output switches (b1o, b2o)
22 uV. At R3 the top of C2 kept 88 uV more than without the output switches'
mismatch. The gate of t2s fell from 1.67 V to 0 V between 4 and 5 ns after
the edge, and at 4 ns C2's bottom read +111 uV differential against -5 uV
without that mismatch. The edge's kick on the top plates reaches the bottom
plates through the unit capacitors and settles back to the output through
the output switches, whose on-resistance differs between P and N by about
7% (56 mV against 0.8 V of overdrive). C2 keeps the part that has not
settled when t2s opens.

## 4 Low-threshold output switches

The four output switches of each side (b1o to b4o) were given the same
nfet_01v8_lvt, so that their resistance spread is about a third. This is the
kept design. The figures per draw follow, with the analysis time of each run.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| worst residual (uV) | 4.5 | 33.3 | 39.9 | 27.7 | 26.0 | 29.2 | 33.8 | 26.9 |
| analysis time (s) | 92 | 98 | 93 | 99 | 92 | 94 | 91 | 91 |

Seven of the eight draws still exceed 20 uV, so the row stays unmet at
39.9 uV (sample 3). The three changes brought the worst draw from 270 to
40 uV and the spread of the worst residual from about 84 to 10 uV.

## 5 What is left

Sample 3 of the kept design (39.9 uV) was taken apart as before. Without
the top plate switches' threshold mismatch it read 6.7 uV, and without that
of the bottom plate switches 39.2 uV, so what is left is the channel charge
spread of the low-threshold top switches. That spread is still about 11 aC
per device (0.53 fF of gate times 22 mV), which is 22 uV on a 0.5 pF unit,
and both the reset and t2s act once in every divide step. Minimum devices already give the least
charge spread, because that spread grows with the square root of the gate
area. Units of 1 pF would halve every term but double the load of the
reference op-amp, and a slow turn-off of the reset would need the op-amp to
absorb the charge within its own bandwidth, which at about 4 MHz means ramps
of hundreds of nanoseconds in a half period that holds one settling. Neither
was tried.
