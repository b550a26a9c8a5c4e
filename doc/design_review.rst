.. ------------------------------------------------------------------------------
.. design_review.rst : faults found in the plan, and what covers each
.. ------------------------------------------------------------------------------

Sporit design review
====================

1 Result
--------

The plan was reviewed twice by readers who had no part in it and had only the
specification and the plan. Each finding below is a case that the plan, as
first written, fails. The table gives its severity, the fix now in the design
or the reason for none, and the bench or test that covers it. A bench named
here is a bench of signoff/sporit.toml. Where the part that a test needs is not
built yet, the test is marked pending and its row stands in signoff/pending.

2 First review
--------------

The fifteen findings of the first review follow. All were judged serious.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Ca precharged on +s·REF adds the reference, so every code above mid-scale walks to 1023.
     - serious
     - Ca is precharged on -s·REF: the crossbar crosses REFP and REFN when s = +1.
     - convert at codes 8, 512 and 1015 (rows convert_tt and convert); the crossbar for both signs in tests/cases/ctrl_sequence_tb.sv and the logic bench (row logic_bench).
   * - 2
     - C1 discharged off the virtual ground keeps C1·Vos, so every reference from Vr/4 on carries about Vos/2 (DNL of about 8·Vos).
     - serious
     - C2 to C4 store C·Vos in (a); in (d) C2 and C3 leave the summing node and C1 is reset with the reset switch closed.
     - refnet prints each draw's op-amp offset in (a) beside its nine references; refnet_zero prints the residual of every reference with C1 and C2 sampling zero (row reference_zero_residual).
   * - 3
     - The latch's kickback, coinciding with S_cf opening, is stored on Cf and carried into every later step.
     - serious
     - S_cf opens at R2k+2, half a period after the strobe.
     - make kickback saves the residue and Cf's charge around the strobe of s1 at tt and plots them in doc/plots/kickback.png: the strobe kicks Cf's charge by about 2.5 fC, which recovers within 300 ns, and Cf's charge just before S_cf opens differs from that before the strobe by 0.013 LSB (code 700, refnet core extracted, op-amp schematic); convert prints the kick at the first two firings (kick_at_firing0_lsb, kick_at_firing1_lsb).
   * - 4
     - The integrator's own offset is outside an auto-zero with shorted comparator inputs.
     - serious
     - The comparator is auto-zeroed on the integrator outputs while the integrator is at unity gain.
     - comparator_az drives the comparator from the integrator op-amp in its tracking state (row comparator_offset); make convert-mismatch runs convert at code 512 over eight draws at tt: with the low-threshold reference switches every draw converts to 512 with no decision fault, and the first transfer lies within -0.206 to +0.011 LSB (refnet core extracted, op-amp schematic).
   * - 5
     - EOC rising on the edge that loads CODE lets a receiver latch the old code, and equal codes in a row give no EOC.
     - serious
     - CODE loads at R20 and EOC is high from F20 to F21 after every conversion.
     - tests/cases/ctrl_sequence_tb.sv and the logic bench (row logic_bench) check CODE at EOC's rising edge and EOC for equal codes in a row.
   * - 6
     - S_ug opening on a falling edge with S_cf closing on the next rising edge leaves the integrator open for half a period.
     - serious
     - S_cf closes on the same falling edge right after S_ug opens; the reference op-amp has C3 and C4 as feedback from F0 and C1 from F2k+1.
     - convert prints the least distance of either op-amp's outputs from a rail through the conversion (row opamp_rail_margin, every corner; unmet, see signoff/pending).
   * - 7
     - A PMOS-input integrator at 0.9 V has under 0.07 V of tail headroom at 1.7 V and -20 C, and a regular-threshold mirror in bias_vt has no operating point.
     - serious
     - Integrator and comparator at 0.75 V through CMFB weights 3:2:1, low-threshold gates on 0.6 to 1.2 V nodes, a pfet_01v8_lvt mirror.
     - opamp_loop and convert at ss_cold; each block's shortest bench at five crossings, recorded in doc/crossings.md (make crossings). Row opamp_saturation_margin (opamp_op) holds every saturated device of both op-amps at vds - vdsat of 0 V or more in every state at the three corners; at the five crossings the same report gives 0.134 V or more (doc/crossings.md).
   * - 8
     - Shorted bottom-plate pairs that float through tracking drift, and shift the reference summing nodes at the first move.
     - serious
     - Every bottom plate is driven while tracking, C2 to C4 go to zero at R0 with the reset closed, and C3 and C4 are the feedback from F0.
     - convert_powerup converts after a 20 us supply ramp at every corner (row convert_powerup); make idle converts input 700 to 700 after 1 ms of tracking at ff_hot, also with the low-threshold reference switches (convert_idle, refnet core extracted, op-amp schematic).
   * - 9
     - I = Vgs/R falls to about 0.85 of typical at the slow crossing, so a 100 ns time constant planned at tt becomes 140 ns.
     - serious
     - The op-amps are sized for 100 ns at that crossing, at 9.5 uA each.
     - opamp_loop prints unity-gain frequency and phase margin; at the five crossings of doc/crossings.md the unity-gain frequency is 1.36 MHz or more and the margin 60.2 degrees or more; convert at ss_cold.
   * - 10
     - Half periods of 0.52 us at 960 kHz cannot hold ten time constants at the planned current.
     - serious
     - None within the specification's rows: convert_fast stays a listed unmet stretch row until a FAST mode with doubled bias exists.
     - convert_fast runs in CI and prints its codes.
   * - 11
     - With the plan as first written the reference offset entered every reference, and a residual above 0.1 mV fails the DNL row.
     - serious
     - The sequence of finding 2, a residual budget of 50 uV, and the op-amp offset per draw in the model.
     - As finding 2; the model test of a reference offset against the closed-form DNL is pending with the model.
   * - 12
     - A constant error e on every reference moves each transition by e·Σs, so it appears as DNL of up to 16·e, which the per-reference rows cannot see.
     - serious
     - e of at most 20 uV per reference. The top plate and output switches use low-threshold NMOS beside a regular PMOS, and every bottom plate line lags the top plate lines by two long inverters, so the summing-node and top plate switches are off before a plate moves. e still reaches 39.9 uV over eight draws at tt, seven of them above 20 uV, from the channel charge spread of the top plate switches (three attempts recorded, signoff/pending).
     - refnet_zero (row reference_zero_residual); the model test of a constant e is pending with the model.
   * - 13
     - The CI estimate omitted the stretch runs, the faults and the transistor-level logic, and the supply run alone can pass a 30-minute time-out.
     - serious
     - A budget of under 220 CPU-minutes, minutes = 40 on the supply bench, faults aimed at short rows.
     - .ci/run logs the wall time of each bench; the README states the whole run's time.
   * - 14
     - 7 uA per op-amp cannot give 55 degrees at unity gain with a real load and a 100 ns time constant.
     - serious
     - 2.5 uA per side in the second stage, 9.5 uA per op-amp.
     - opamp_loop includes the integrator's unity-gain precharge with Ca and the comparator as loads.
   * - 15
     - The op-amp noise sampled at each of nine precharges (about 0.75 mV) was left out of the noise budget.
     - serious
     - The model adds each phase's noise from .noise, and the stretch row is reported as it comes.
     - Pending with the model: sndr_db with its noise terms listed, and a model test on a known noise input.

3 Second review
---------------

The second review found four more cases by reading the plan. Each was run as
the shortest simulation that shows it, where the part exists. Its cases are
lettered, so that the numbers 16 to 23 stay with the review of the first
whole converter.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - EQ released at R2k+1 leaves the preamp saturated by the previous residue (+449 mV) when a small one (-0.88 mV) is judged at F2k+1.
     - serious
     - EQ stays on until F2k+1, and the latch fires a transistor delay after STROBE rises, within the half period.
     - Row convert_codes (codes 255, 256, 767 and 768, at tt).
   * - B
     - Both op-amps can latch with their outputs at VDD at power-up, where their PMOS input pairs are off, and no bench ramps the supply.
     - serious
     - The CMFB must pull each op-amp out of that state with its input pair off.
     - opamp_powerup ramps the supply under both op-amps in tracking, and starts them once with every output at VDD (rows opamp_powerup_cm and opamp_powerup_diff, every corner); convert_powerup converts after the ramp (row convert_powerup).
   * - C
     - PH1 and PH2 were undefined and could stop in idle or reset, so an unrefreshed CMFB capacitor drifts by 0.5 V over 50 ms.
     - serious
     - PH1 is CLK and PH2 its complement, from the logic at all times, and the op-amp's own drivers make them non-overlapping.
     - tests/cases/ctrl_sequence_tb.sv and the logic bench (row logic_bench) check both clocks at every edge, in reset and in tracking.
   * - D
     - A START held high past step 21 starts a second, unrequested conversion.
     - serious
     - A conversion starts only where START is high after being sampled low.
     - tests/cases/ctrl_sequence_tb.sv holds START for 30 clocks and expects one EOC; the logic bench repeats this for 16 pulses of 30 clocks in 48 (row logic_bench).

4 Review of the first whole converter
-------------------------------------

The first whole converter was read as netlists and waveforms, and its benches
were rerun at single corners. The eight findings below were measured on that
design. All were judged serious.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The converter benches step over the latch's firing: at ff_hot, input code 512 converts to 519 with right residues and a preamp output of the right sign at every decision.
     - serious
     - benches/converter_decisions.sp, included by every converting bench, holds the time steps under about 6.5 ns through the window (400 to 752.5 ns after each strobe) in which the latch fires, with an 18 MHz sine on a spare capacitor.
     - Every converting bench prints decision_faults (rows convert_decisions, convert_powerup_decisions, supply_decisions, every corner where the bench runs; convert_fast_decisions as a stretch row).
   * - 17
     - The reference op-amp's common mode leaves its range at the first (d) state: at ss_cold the reset lifts it to 1.10 V, the CMFB overdrives the loads and the outputs fall near 0 V, so Vr/4 errs by -0.785 LSB.
     - serious
     - The CMFB gate drives the second-stage sinks directly (about 50 uS a side at no added current) and still trims the first-stage loads, with 0.2 pF sense capacitors; the fold sinks (2.25 uA) carry more than the whole tail (1.5 uA).
     - refnet prints cm_excursion_mv (row reference_cm_excursion, at most 230 mV, every corner over eight draws); rows reference_quarter and reference_eighth at every corner over eight draws.
   * - 18
     - Phase margin follows Rz·gm2 across corners: 66.7 degrees at ss_cold, 51.6 at ff_hot in reference state (a).
     - serious
     - Rz is a low-threshold NMOS in triode whose gate sits one replica Vgs above a copy of the first-stage output level, so Rz·gm2 tracks across corners (about 3.1 at ss_cold to 4.4 at ff_hot at the drawn width of 2.2 um).
     - Row opamp_phase_margin at every corner in every feedback state of opamp_loop; the crossing runs in doc/crossings.md.
   * - 19
     - Ca's common-mode charge, kept by Cf, drives both op-amps to within 0.03 to 0.07 V of a rail at every corner.
     - serious
     - Cx, 0.25 pF per side, stepped from VSS to VDD as S_IN opens at R1, returns Ca's common-mode charge to the integrator's summing nodes, so Cf holds none.
     - Row opamp_rail_margin at every corner and the eight inputs.
   * - 20
     - The first transfer is about 1.2 LSB large in conversion while refnet prints Vr/2 within 0.034 LSB: inputs at codes 0 and 1023 convert to 1 and 1022 at tt.
     - serious
     - The cause was Cf's free plate, which floated above VDD while S_cf was open, so the PMOS of S_cf conducted. S_cf now joins Cf's top plate to the summing node, and Cf's bottom plate stays on the output, so the floating plate follows the output within the rails.
     - convert prints first_transfer_error_lsb (row first_transfer, every corner and the eight inputs).
   * - 21
     - The logic's own edges and loads are not in any converter row: with the logic as kit transistors, input 700 converted to 693 at tt.
     - serious
     - That error was the latch's firing stepped over (finding 16). The supply bench now simulates the logic's kit cells with their own extracted layouts.
     - supply prints code_error_lsb and decision_faults (rows supply_code and supply_decisions, tt).
   * - 22
     - A 1.8 pF capacitor was added to bias_vt's start node so that the start-up fault is caught.
     - serious
     - The capacitor is removed: bias_startup and bias_supply_step showed no other purpose for it. The planted start-up fault is now M10's drain on ng in place of pg, which the unchanged design catches.
     - Fault bias_startup_wrong_node fails row bias_startup_time; bench bias_supply_step.
   * - 23
     - The 'tool:' row on the logic's junction areas was not true: signoff simulates the kit's extracted cells with parasitics = "c".
     - serious
     - The supply bench takes that key for every cell of the logic, and the row is removed.
     - Rows supply_current, supply_code and supply_decisions.

5 Review of the changed boundaries
----------------------------------

Three changes made while closing the corners were read by one reviewer who
had only the specification and the plan, with a description of each change:
the split of refnet into refnet_core and refnet_drivers, Cx on the
integrator's summing nodes, and S_cf on the summing node. The reviewer
worked the cases by hand and ran nothing. The table gives what was found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E
     - The change was described with ten driver lines, but the (a) to (e) states need twelve groups of switches with edges of their own, so two groups would share a line.
     - low (description)
     - None needed in the circuit: refnet_drivers holds twelve drivers, two of them (b34_out and t23_sum) each driving a complementary group from an inverted copy of its line, and 24 gate lines cross to the core. Each gate line now carries an estimated 5 fF wire load in sporit_core and in the refnet bench.
     - The logic bench (row logic_bench) checks every refnet line's edges against the state table; refnet prints all nine references (rows reference_half, _quarter and _eighth); LVS of the drawn core in signoff/refnet.toml.
   * - F
     - Cx stepped from S_IN's own edge rises in the 3 ns break, while Ca's bottoms float, so both summing nodes rise by about 0.09 V at ss_cold before the zero switch makes.
     - low to medium
     - The kick inverter now takes S_IN's delayed copy (S_IN_d2), so Cx steps as the zero switch makes.
     - Rows opamp_rail_margin and first_transfer at every corner; the crossing runs in doc/crossings.md.
   * - G
     - Cx adds 0.25 pF to each summing node, so the unity-gain precharge load grows from about 1.0 to 1.25 pF and the feedback factor falls from about 0.48 to 0.43.
     - medium
     - The integrator states of opamp_loop carry Cx, so the phase margin row sees it; settling is held by the convert rows.
     - Rows opamp_phase_margin and convert at every corner.

6 Drawn op-amp at the crossings
-------------------------------

The drawn op-amp was later run at the crossings with the bias that bias_vt
gives there. The table gives the finding.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H
     - ss, -20 C, 1.7 V, passives low: bias_vt gives 0.689 uA, and the extracted precharge state reads 52.6 degrees.
     - low
     - None landed: the best attempt (55.1 degrees) moves ff_hot decisions in the converter benches.
     - Row opamp_phase_margin of signoff/opamp.toml at ss_cold_passive_low.

