# Sporit

Sporit is a 10-bit, 20 kS/s successive-approximation analog-to-digital
converter macro for a low-power sensor chip on SKY130, drawing under 30 uA
from a 1.7 to 1.9 V supply. It uses the error-compensating reference network
of the dissertation on a new successive-approximation A/D converter
architecture with error compensation (Chapter IV, error-compensation
technique): one op-amp and four matched unit capacitors per side generate
Vr/2 to Vr/512, and the cross term of the capacitor mismatch cancels, so no
trim is needed. A second instance of the same op-amp integrates the residue,
and a comparator with an auxiliary offset-storage pair reads its sign.

```
 VINP/VINN --> sampler ------------> opamp_fd (integrator) --> comparator --> COMP, VALID
               (Ca, Cf, Cx, crossbar)      ^ Cf                      ^
                     ^ REFP/REFN           |                         | AZ, EQ, STROBE
 VREF, VSS --> refnet_core (C1..C4 x2) <--> opamp_fd (reference)     |
               ^ gate lines                                          |
               refnet_drivers                                        |
 bias_vt --> bias currents to both op-amps and the comparator        |
 CLK, START, RST_N --> sporit_ctrl (SystemVerilog) -- phases --------+--> CODE[9:0], EOC
```

The reference network's core (refnet_core: the unit capacitors and their
switches) and the op-amp with its CMFB (opamp_fd) are drawn in Magic Tcl.
Every bench of signoff/sporit.toml simulates refnet_core from its
capacitance-only extraction. The op-amp is judged extracted in
signoff/opamp.toml, where its phase margin misses the row at ss, -20 C,
1.7 V with resistors and capacitors low, and the converter benches keep its
schematic, because with its extraction conversions came out 1 to 3 LSB high.
Both are listed in signoff/pending with their causes. The other blocks are
simulated from their schematics.

## 1 Results

The table gives every row of the specification and every project row of
signoff/sporit.toml, with the range of figures that the last whole
`signoff run` printed (section 3), the corners it covered and the view that
signoff reports. "schematic" there means that the bench held at least one
schematic. In every bench that holds the reference network, refnet_core is
its capacitance-only extraction, and every other block is its schematic.
"configured" marks the logic's RTL benches and its routed block. The table
was written by tools/results_table.py from that run. A row marked unmet or
open stands in signoff/pending with its reason, and CI prints that list
after every run.

| Row | Limit | Figure | Corners | View | Status |
|---|---|---|---|---|---|
| convert_tt | -1 to 1 LSB | 0 | tt | schematic | met |
| convert | -1 to 1 LSB | 0 to 1.137e-13 | tt, ss_cold, ff_hot | schematic | met |
| model_agreement | -1 to 1 LSB | not measured | | | open |
| convert_fast (stretch) | -1 to 1 LSB | -1015 to 5 | tt, ss_cold, ff_hot | schematic | unmet |
| supply_current | at most 30 uA | 27.04 | tt | schematic | met |
| reference_half | -0.25 to 0.25 LSB | -0.01549 to 0.006363 | tt, ss_cold, ff_hot | schematic | met |
| reference_quarter | -0.25 to 0.25 LSB | -0.03515 to 0.0002409 | tt, ss_cold, ff_hot | schematic | met |
| reference_eighth | -0.25 to 0.25 LSB | -0.0594 to -0.01668 | tt, ss_cold, ff_hot | schematic | met |
| opamp_gain | at least 72 dB | 93.98 to 96.32 | tt, ss_cold, ff_hot | schematic | met |
| opamp_phase_margin | at least 55 deg | 62.19 to 115.4 | tt, ss_cold, ff_hot | schematic | met |
| opamp_cm_phase_margin | at least 55 deg | 74.01 to 134 | tt, ss_cold, ff_hot | schematic | met |
| comparator_offset | -0.9 to 0.9 mV | -0.371 to 0.4883 | tt, ss_cold, ff_hot | schematic | met |
| bias_startup_time | at most 100 us | 13 to 18.8 | tt, ss_cold, ff_hot | schematic | met |
| bias_startup_level | 0.9 to 1.1 | 1 | tt, ss_cold, ff_hot | schematic | met |
| model_dnl | at most 0.5 LSB | not measured | | | open |
| model_inl | at most 1.0 LSB | not measured | | | open |
| model_sndr (stretch) | at least 58 dB | not measured | | | open |
| logic_bench | at most 0 | 0 | tt | configured | met |
| logic_bench_codes | at least 1024 | 1024 | tt | configured | met |
| logic_reset | at most 0 | 0 | tt | configured | met |
| flow_route | at most 0 | 0 | tt | configured | met |
| flow_setup_slack | at least 0 ns | 206.1 | tt | configured | met |
| flow_hold_slack | at least 0 ns | 0.205 | tt | configured | met |
| opamp_rail_margin | at least 0.15 V | 0.1212 to 0.1993 | tt, ss_cold, ff_hot | schematic | unmet |
| convert_codes | -1 to 1 LSB | -1.137e-13 to 0 | tt | schematic | met |
| reference_zero_residual | at most 20 uV | 4.471 to 39.86 | tt | schematic | unmet |
| opamp_powerup_cm | -10 to 10 mV | -3.435 to 1.467 | tt, ss_cold, ff_hot | schematic | met |
| opamp_powerup_diff | -10 to 10 mV | -0.0004535 to 1.484e-05 | tt, ss_cold, ff_hot | schematic | met |
| opamp_powerup_forced | at least 1.65 V | 1.7 to 1.9 | tt, ss_cold, ff_hot | schematic | met |
| opamp_powerup_split | at least 0.35 V | 0.4 | tt, ss_cold, ff_hot | schematic | met |
| convert_powerup | -1 to 1 LSB | 0 | tt, ss_cold, ff_hot | schematic | met |
| convert_decisions | at most 0 | 0 | tt, ss_cold, ff_hot | schematic | met |
| convert_powerup_decisions | at most 0 | 0 | tt, ss_cold, ff_hot | schematic | met |
| convert_fast_decisions (stretch) | at most 0 | 0 to 10 | tt, ss_cold, ff_hot | schematic | unmet |
| supply_decisions | at most 0 | 0 | tt | schematic | met |
| supply_code | -1 to 1 LSB | 0.001295 | tt | schematic | met |
| first_transfer | -0.25 to 0.25 LSB | -0.1675 to 0.07871 | tt, ss_cold, ff_hot | schematic | met |
| reference_cm_excursion | at most 230 mV | 38.92 to 118.1 | tt, ss_cold, ff_hot | schematic | met |
| opamp_saturation_margin | at least 0 V | 0.1383 to 0.2264 | tt, ss_cold, ff_hot | schematic | met |

The drawn cores are judged on their own in signoff/refnet.toml and
signoff/opamp.toml (DRC, LVS, extraction and one row each).

| Configuration | Block | DRC | LVS | Row on the block alone | Figure |
|---|---|---|---|---|---|
| signoff/refnet.toml | refnet_core, 30754 um2 | clean | match (60 devices, 31 ports) | refnet_unit_spread, at most 0.02 % | 0.0020 to 0.0036 % (tt, ss_cold, ff_hot) |
| signoff/opamp.toml | opamp_fd with its CMFB, 24740 um2 | clean | match | opamp_phase_margin, at least 55 degrees | 52.6 degrees at ss_cold_passive_low in the precharge state (unmet); 57.8 at ss_cold, 61.3 at tt, 61.6 at ff_hot |

The layout fault (a copied switch line left unedited in layout/refnet_core.tcl,
tests/faults/refnet_output_switch.patch) fails refnet.toml's LVS, as it must.

![refnet_core layout](doc/plots/refnet_core_layout.png)
![opamp_fd layout](doc/plots/opamp_fd_layout.png)

## 2 Use

The project needs the SKY130 PDK at $PDK_ROOT (sky130A), ngspice 45 with
d_cosim, xschem, Magic, Verilator, Yosys with read_slang, Icarus Verilog,
KLayout's Python module (for the layout plots), the OpenROAD flow scripts at
$FLOW_HOME, Python 3 with numpy, scipy, matplotlib and pytest, and the
sign-off command `signoff`, which judges every row. Only a run whose last
line reads SIGNOFF PASS is signed off.

Build the netlists, the drawn cores, the cosimulation library and the
gate-level logic, then run one conversion at typical:

    make all
    signoff sim signoff/sporit.toml convert --corner tt --at input_code=700

Run the tests:

    make test

The runs that CI does not make are make targets, and their results are
recorded in the design notes: `make convert-mismatch` (code 512 over eight
draws at tt), `make idle` (one conversion after 1 ms of tracking at ff_hot),
`make kickback` (residue and Cf's charge around one strobe) and
`make crossings` (each block's shortest bench at the crossings, written to
doc/crossings.md).

## 3 CI

`.ci/run` installs what the project imports, builds everything from source,
runs `signoff run` on each configuration in signoff/, prints the wall time of
each bench and the open items, and runs the tests. Its last run on this
8-core machine, on a clean clone with an empty HOME, exited 0 after 68
minutes: signoff/refnet.toml gave SIGNOFF PASS, signoff/opamp.toml gave
SIGNOFF OPEN with its phase margin at ss_cold_passive_low on signoff/pending,
signoff/sporit.toml gave SIGNOFF OPEN in 62.9 minutes with every failing item
on signoff/pending, and the 81 tests passed. Its benches took 450 CPU-minutes
over 193 runs (convert 127, convert_fast 102, comparator_az 93, refnet 54),
against the 220 planned. The converter benches were not changed since the
run before, which took 173 CPU-minutes, and one convert run (tt, code 8) took
278 s of analysis alone on this machine against about 120 s a run then, so
the rise comes from the machine. On a 2-core machine such a run would pass
CI's 120-minute limit, so the budget stands open in signoff/pending. Nothing
else ran alongside.
