<!-- ------------------------------------------------------------------------------
     datasheet.md : Sporit converter macro datasheet
     ------------------------------------------------------------------------------ -->

# Sporit: 10-bit, 20 kS/s error-compensating SAR ADC on SKY130

## 1 Description

Sporit is a fully differential successive-approximation converter macro of
10 bits at 20 kS/s for a low-power sensor chip. The references Vr/2 to
Vr/512 are made one after another by one op-amp and four unit capacitors per
side, in the error-compensation technique of the dissertation on a new
successive-approximation A/D converter architecture with error compensation
(Chapter IV). The cross term k = (C1-C2)(C3-C4)/((C1+C2)(C3+C4)) cancels the
capacitor mismatch to first order, so the macro needs no trim. A second
instance of the op-amp integrates the residue on a switched-capacitor
integrator, and a comparator with an auxiliary offset-storage pair reads its
sign. A conversion takes 21 clock periods of the 24 that 20 kS/s allows.

The reference network's core (the unit capacitors with their switches) and
the op-amp with its CMFB are drawn in Magic and pass DRC and LVS. Each figure
below names its view: "extracted" where the bench holds the drawn refnet
core, "schematic" elsewhere. The converter benches keep the op-amp's
schematic, because with its extraction conversions came out 1 to 3 LSB high,
for the cause that signoff/pending gives. The op-amp's own rows are judged on
its extraction in signoff/opamp.toml.

## 2 Ports

The macro has the following ports.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V, ground and reference low |
| VINP, VINN | analog in | 0.45 to 1.35 V each about a 0.9 V common mode; full scale is 1.8 V differential peak to peak |
| VREF | analog in | 0.9 V reference |
| CLK | digital in | 480 kHz |
| START | digital in | a conversion starts at the first rising CLK edge at which START is high after it was sampled low; held high for any time, it starts one conversion; ignored while a conversion runs |
| RST_N | digital in | low returns the logic to tracking at any step |
| CODE[9:0] | digital out | offset binary, loaded at step 20 and held until the next load |
| EOC | digital out | high for one clock from the falling edge of step 20, after every conversion |

## 3 Characteristics

The table below gives each figure with the run that made it, from the last
whole `signoff run` of signoff/sporit.toml (CI, on a clean clone) unless it
names another. In those benches the refnet core is its extraction and the
other blocks are their schematics, and every op-amp takes its bias from
bias_vt. The op-amp's extracted figures come from opamp_loop in
signoff/opamp.toml, which feeds the drawn op-amp's extraction the current
that bias_vt gives at tt, ss_cold, ff_hot and ss_cold_passive_low (ss,
-20 C, 1.7 V with resistors and capacitors low).

| Parameter | Condition | Figure | Limit | Run |
|---|---|---|---|---|
| Resolution | | 10 bits | | |
| Conversion rate | 480 kHz clock | 20 kS/s | | |
| Code error, eight inputs | tt, ss_cold, ff_hot | 0 LSB at all 24 points | ±1 LSB | convert |
| Code error, codes 255, 256, 767, 768 | tt | 0 LSB | ±1 LSB | convert |
| Code error after a 20 us supply ramp | input code 700, every corner | 0 LSB | ±1 LSB | convert_powerup |
| Decisions against the preamp's sign | every converting bench | 0 | 0 | convert, convert_powerup, supply |
| First transfer against Vr/2 | eight inputs, every corner | -0.168 to +0.079 LSB | ±0.25 LSB | convert |
| Op-amp outputs from a rail | eight inputs, every corner | 0.121 to 0.199 V (unmet) | at least 0.15 V | convert |
| Supply current | tt, 20 kS/s, logic as extracted kit cells | 27.04 uA | 30 uA | supply |
| Vr/2 error | 8 mismatch draws, every corner | -0.015 to +0.006 LSB | ±0.25 LSB | refnet |
| Vr/4 error | 8 mismatch draws, every corner | -0.035 to +0.000 LSB | ±0.25 LSB | refnet |
| Vr/8 error | 8 mismatch draws, every corner | -0.059 to -0.017 LSB | ±0.25 LSB | refnet |
| Reference common-mode excursion | 8 draws, every corner | 39 to 118 mV | at most 230 mV | refnet |
| Residual with C1 and C2 sampling zero | 8 draws, tt | 4.5 to 39.9 uV (unmet) | at most 20 uV | refnet_zero |
| Op-amp DC gain, extracted | every state, the four corners of opamp.toml | 93.98 to 96.32 dB | at least 72 dB | opamp_loop, op-amp extracted |
| Op-amp phase margin, extracted | every state, the four corners of opamp.toml | 57.8 degrees worst at ss_cold (precharge), 61.3 at tt, 61.6 at ff_hot; 52.6 at ss_cold_passive_low (precharge, unmet) | at least 55 | opamp_loop, op-amp extracted |
| Op-amp common-mode phase margin, extracted | every state, the four corners of opamp.toml | 65.6 degrees worst (ss_cold_passive_low) | at least 55 | opamp_loop, op-amp extracted |
| Op-amp phase margin, schematic | every state, every corner | 62.19 degrees worst | at least 55 | opamp_loop |
| Op-amp supply current | each, IBIAS input left out, tt, ss_cold, ff_hot | 10.22 to 11.25 uA | | opamp_loop, op-amp extracted |
| Op-amp saturation margin, least device | every state, every corner | 0.138 to 0.226 V | at least 0 V | opamp_op |
| Comparator offset after auto-zero | 30 mismatch draws, every corner | -0.371 to +0.488 mV | ±0.9 mV | comparator_az |
| Bias start-up | 20 us supply ramp, every corner | 13.0 to 18.8 us | 100 us | bias_startup |
| Bias final current ratio | every corner | 1.000 | 0.9 to 1.1 | bias_startup |
| Bias supply current | core and three 0.5 uA outputs | 2.39 to 2.61 uA | | bias_startup |

The supply current budget of the plan, against what the benches print at tt,
follows. The tracking Rz's replica branches add about 0.4 uA to each op-amp,
and the macro draws 26.97 uA of its 30 uA.

| Block | Plan (uA) | Figure at tt (uA) | Run |
|---|---|---|---|
| bias_vt, with its three outputs | 2.5 | 2.48 | bias_startup |
| opamp_fd, each, IBIAS left out | 9.5 | 10.60 | opamp_loop |
| comparator, logic, drivers and leakage | 5.0 | 3.21, the rest of the total | supply less the above |
| Whole macro | 26.5 | 26.97 | supply |

Figure 1 shows the residue and the reference through one conversion, and
Figure 2 the start-up of the current reference.

![Figure 1: one conversion at tt](plots/conversion.png)

![Figure 2: bias_vt start-up at tt](plots/bias_startup.png)

## 4 Changes from the original converter

The error-compensating converter of the dissertation was built in a single
5 V process. Sporit carries it to 1.8 V devices with the following changes.

| Change | Reason |
|---|---|
| Fully differential signal path, two summing nodes per op-amp | At 1.8 V a single-ended residue of the full input range does not fit between the rails, and the differential path rejects supply and switch charge that is common to both sides. |
| Bottom-plate switch timing | Summing-node switches open first, so the charge that the plate switches inject does not depend on the signal. |
| Folded-cascode first stage with a Miller common-source second stage | A telescopic stage has no headroom at 1.7 V; the second stage gives the output swing that the integrator needs. |
| 10 bits in place of 12 | The 0.5 pF unit capacitors that kT/C noise and hot leakage need keep the op-amp load within the microamp budget only at 10 bits. |
| Microamp bias from a threshold-referenced source | The whole macro runs on 30 uA, so each op-amp has 9.5 uA and the comparator 3 uA. |
| A zero node for the sampling capacitors | Ca is zeroed at the reference's common mode rather than the input's, so the reference outputs are not lifted when Ca first joins them. |
| Cx on the integrator's summing nodes | The input's 0.9 V common mode and the reference's 0.45 V differ at 1.8 V. Cx, stepped from VSS to VDD as Ca's bottoms are zeroed, returns that common-mode charge, so Cf carries only the residue. |

