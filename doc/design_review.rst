Design review
=============

The plan was reviewed before any design work, by reading and hand calculation, with no simulation.
A second review of the plan added three cases about the trim and the loop's codes.
The table below keeps each finding, its fix and the bench row or test that now covers it.
Where a row says "every corner", the row is run at all five corners by ``signoff run``, and the corners are closed in the next step.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - S11 reached -5.8 dB at the capacitor corners, because the ladder's ripple band ended exactly at 3.1 and 10.6 GHz while the MIM and junction capacitances move and the coils do not.
     - serious
     - The ladder is designed for a wider band, and the base-collector and coil end capacitances are counted. Simulation then showed only 33 ohm of real part at the base, so Le went from 0.19 to 0.32 nH and the ladder was retuned (see the design notes).
     - sparam bench, row s11_max at every corner. The crossing runs of slow transistors with fast passives are not run yet.
   * - 2
     - The noise figure came to about 5.3 dB at 3.1 GHz at ff_hot, since the coil's fixed resistance gives L2 a Q of 6 at the low band edge, and R_B's noise was missing.
     - serious
     - Wider ladder, R_B counted, noise budget per band edge. At tt the worst point is now the top of the band.
     - noise bench, row nf_max at every corner
   * - 3
     - Vce reached 1.51 to 1.56 V at 2.625 V (Q2 with 800 ohm at ff_hot, the cascodes with a 0.15 V load drop).
     - serious
     - Load drop 0.43 V on R1 and R_L. Q2's collector resistor is 560 ohm, not the planned 1.2 kohm, because Q3's new emitter degeneration lifts Q2's emitter by 0.27 V. The worst Vce measured is Q2's.
     - dc bench, row vce_max at 2.625 V at every corner
   * - 4
     - The replica's base resistor and input capacitance made an unbudgeted pole near 30 MHz, leaving 40 to 45 deg of phase margin.
     - serious
     - About 1 pF of cap_cmim across the replica's 50 kohm base resistor, and the Miller capacitor centred with every pole.
     - loop bench, row loop_phase_margin at every corner, at codes 0, 6 and 15
   * - 5
     - With the replica off, I_set lifted vref and x to 2.1 to 2.3 V and cut off the op-amp's PMOS pair, so the loop took about a millisecond to start.
     - serious
     - vref is buffered by a PMOS source follower, biased from trim_dac, which sinks I_set during start-up.
     - startup bench, row startup_settle at every corner, at codes 0, 6 and 15
   * - 6
     - The trim did not close: a 5% LSB left 2.5%, and drift added up to 4.7% at ss_hot.
     - serious
     - I_set = iref * 7 * (32 + code) / 38, a temperature-flat replica emitter resistor and R_B of 5 kohm.
     - trim bench, row ic_trim_error with 20 samples at every corner
   * - 7
     - Cdc in series with the input capacitance moved the last resonator up by 7%.
     - minor
     - The input capacitance in series with Cdc is the ladder's last capacitor, and Cdc is ten times larger.
     - sparam bench, row s11_max
   * - 8
     - ngspice falls back silently to a transient operating point, so an RF bench could measure at an unknown bias.
     - minor
     - Every bench with an operating point prints Q1's current and x - vref, and writes an error line (which voids the run) when Q1 is outside 10% of the current that the code sets. The Python reduction refuses to compute figures on the same condition.
     - each RF bench and the dc, loop and startup benches, and the guard tests in tests/test_bias.py
   * - 9
     - A matched attenuator's noise figure equals its loss only at 290 K, so a test at 27 C would fail correct code.
     - minor
     - The attenuator case runs at 16.85 C, and a second case at 85 C is compared with 1 + (L - 1)T/290 K.
     - tests/test_noise.py

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The trim read Q1's current from simulator probes. On silicon only vcc carries it, mixed with Q3's untrimmed 3.5 mA, so a user could pick a code two or three steps wrong.
     - serious
     - The supply end of R1 is its own pin, vcc1, tied to vcc in normal use. The trim reads the current into vcc1, and only Q1's cascode draws from it.
     - trim bench, row ic_trim_error
   * - 2
     - A bench that reads and checks at the corner's supply hides supply drift.
     - serious
     - The trim reading is taken at 2.5 V and 27 C for every process corner and sample, and the current is then checked at the corner's supply and temperature.
     - trim bench, row ic_trim_error
   * - 3
     - Loop margin and start-up were judged only at code 6, while trimmed parts use codes 0 to 15 and the loop's crossover rises about 20% at code 15.
     - serious
     - The loop and startup benches run at codes 0, 6 and 15 and print the worst figure. The bias guard is centred on the current that each code sets.
     - loop and startup benches

Review of the first circuit at the corners
------------------------------------------

The first transistor-level circuit was run at every corner and its results were read against the plan.
The cases below came out of that reading and out of a review of the planned layout step.
Each is fixed in the current circuit, and the run that now covers it is named.
"The CI run" is ``signoff run signoff/asalna.toml`` on the extracted blocks, whose figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The noise figure was 5.51 dB at ss_hot, 10.6 GHz, against 5.0 dB. Stage 1's gain falls at the top of the band, so stage 2, R1 and the cascode made a third of the output noise there.
     - serious
     - A 2 nH off-core peaking coil in series with R1 (new pin lpk1), and Q3's bypass halved to 0.3 pF to keep the gain flat. 4.49 dB on the schematic and 4.66 dB extracted, both at ss_hot.
     - noise bench, row nf_max, the CI run
   * - C2
     - The trim missed at ff_hot (9.78%) and at two ff_cold samples, because Q1's Vce followed vcc while the replica's sat at vref. One sample also showed an op-amp offset of -36 mV, which a proportional trim cannot remove.
     - serious
     - vref from an npn follower on the cascode base, so both Vce are equal. The op-amp's load mirror lengthened to 8 um, which brought the offset to 3.1 mV sigma (20 samples at tt, extracted op-amp).
     - trim bench, row ic_trim_error, 20 samples at every corner, the CI run
   * - C3
     - The trim DAC's reference mirrors used m=, so each group had one mismatch draw.
     - minor
     - Every unit is its own instance, and the drawn array places them in common centroid.
     - trim bench, and trim_dac's own configuration
   * - C4
     - mu was 1.058 at 30 GHz at ss_cold, where it is about 1/|S22|, and extraction adds capacitance at the output.
     - serious
     - R_L 100 ohm, Qc3 Nx=5, Lpk 0.3 nH, and after extraction Cout 1.35 pF instead of 3.75 pF. mu is at least 1.104 extracted.
     - sparam bench, row mu_min, the CI run
   * - C5
     - S21 at ss_hot was 13.5 dB at the top of the band, with 5.2 dB of tilt.
     - minor
     - The stage-1 peaking of C1 lifts the top of the band. At least 15.0 dB extracted.
     - sparam bench, row s21_min, the CI run
   * - C6
     - The loop bench's loop over codes kept a failed measure's value from the previous code.
     - minor
     - ``destroy all`` before each code in the loop and startup benches, so a failed measure stops the run.
     - loop and startup benches
   * - C7
     - Every bench took Q1's current from device probes, which extraction renames, so every run on the drawn core would have been void.
     - serious
     - Q1's current is the mean of the vcc1 pin's and the emitter coil's currents, 45 ppm from the probe sum at tt on the schematic. No bench probes a device inside a drawn block, and the trim reads the pin alone.
     - every bench on the extracted core
   * - C8
     - A two-tone run at typical put IIP3 near -19 dBm against the stretch row's -12 dBm.
     - minor
     - Not addressed in this step. The gain at 6.5 GHz is about 1 dB lower than before (tone gain 17.8 dB at tt on the schematic), and IIP3 is measured with the model.
     - model bench, not built yet (signoff/pending)

Findings 10 to 15 of the plan's review
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 60 36

   * - #
     - What was done
     - Covered by
   * - 10
     - Q1's current is taken from the vcc1 pin and the emitter coil, as in C7.
     - every bench on the extracted core
   * - 11
     - The circuit fault is in the input ladder, which stays schematic. The layout fault is a patch to layout/trim_dac.tcl with ``build = "make build/layout/trim_dac.gds"``.
     - the faults checks of signoff/asalna.toml and signoff/trim_dac.toml
   * - 12
     - The fault that moves a figure of the model comes with the model.
     - listed in signoff/pending
   * - 13
     - No cascoded replica. vref follows the cascode base less one Vbe instead, so x stays at 0.98 to 1.28 V, inside the PMOS pair's range.
     - startup bench at codes 0, 6 and 15 at every corner, and the crossing runs
   * - 14
     - The replica's Vce now equals Q1's, as in C2. A supply drift of 0.75% is left at ff_hot from self-heating (see the design notes).
     - trim bench at ff_hot and ff_cold
   * - 15
     - The stage-1 peaking coil of C1 holds stage 1's gain at the top of the band.
     - noise bench at ss_hot

Review of the revised plan
--------------------------

The changes above were written into a revised plan, which one reviewer read with the specification alone and checked with hand calculations and small decks of its own on the kit's models.
It found no fault that fails a row. Its minor findings, with what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The follower's 2.4 kohm sink takes only 0.38 mA at ss_cold, so with all of I_set at code 10 or more flowing into vref during start-up the follower turns off and vref rises by up to 0.14 V toward the PMOS pair's limit.
     - minor
     - The sink is 1.7 kohm (0.67 mA at tt), about 0.53 mA at ss_cold against 0.43 mA of I_set at code 15.
     - startup bench at code 15 at ss_cold
   * - R2
     - A 10% bias guard on an untrimmed mismatch sample at code 6 would void legal samples.
     - minor
     - No change. The guard runs only in the RF, dc, loop and startup benches, which take no mismatch samples. The trim bench checks settling and repeatability and has no such guard.
     - trim bench, 20 samples at every corner
   * - R3
     - The plan's trim budget took half an LSB as 1.3%, but at code 0 it is 1.56%, and it left out the residual of an additive offset, which closes only for offsets under about 7 mV.
     - minor
     - The op-amp's offset was measured after the mirror change, 3.1 mV sigma and 6.4 mV worst over the 20 tt samples. The budget is kept in the design notes with these terms.
     - trim bench
   * - R4
     - The plan quoted the op-amp's input range and the cascode emitters at the cold corners only, and named no resistor type for R1 and R_L.
     - minor
     - The README gives the range at every corner. R1 and R_L are rppd.
     - dc bench
   * - R5
     - The 8 um load mirror adds a pole and zero near 12 to 22 MHz that the loop's pole list did not hold.
     - minor
     - The loop bench measures the margin at codes 0, 6 and 15 at every corner, with the extracted op-amp.
     - loop bench, row loop_phase_margin
   * - R6
     - With an rsil R1 the peaking would swing from 0.4 to 1.7 over the corners.
     - minor
     - R1 is rppd. Flatness is measured with the model.
     - sparam bench; gain_flatness with the model (signoff/pending)

Review of the released amplifier
--------------------------------

The release was read again as a design review, with runs on the extracted core that the project does not keep (ngspice's own sp analysis, a two-tone deck that saves the inner nodes, a per-stage AC deck) and one fresh reader of the layout.
Its findings are numbered on from the plan's review, with 20 to 24 belonging to the gain-step bypass that is not built yet (see ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 16
     - The intercept was lost in the Darlington. Two tones of -45 dBm at tt gave -22.2 dBm at rf_out, -14.5 dBm referred from c1 but -21.9 dBm from e2, because Q2 at 0.5 mA drove Q3's 36 emitters at 0.1 mA each.
     - serious
     - Q2 at 1.15 mA, Q3 in 12 emitters (``doc/architecture.rst``), at 3.8 mA after extraction. The intercept is now set by Q3 itself. The model's IIP3 is -10.8 dBm at tt and -11.8 dBm at worst (ff_hot), so the stretch row is met.
     - ``make linearity`` at tt and ss_hot, and the model's iip3 row at every corner (sign-off at commit 9627434 in the README, make linearity in doc/model.rst)
   * - 17
     - The gain tilt was stage 1's peaking and stage 2's bypass together: 6.7 dB at tt and 10.4 dB at ff_cold on the model.
     - serious
     - Stage 2's gain set by Q3's load over a mostly unbypassed emitter resistor, flat within 0.5 dB. Shunt feedback and a lower-Q stage-1 load were tried and not taken (design notes, "Stage balance"). The model's flatness is 2.03 dB at tt and 2.77 dB at worst (ss_hot), still over 1.5 dB, and stands in ``signoff/pending``.
     - the model's gain_flatness row at every corner, s21_min and nf_max (sign-off at commit 9627434 in the README)
   * - 18
     - Q1's base bus was a 0.6 um Metal2 strip fed at one end. With it and the emitter bus, the noise figure at ss_hot reached 5.22 dB.
     - serious
     - Base and emitter fed at the row's centre on wide metal (1.35 ohm worst to a Q1 base, 0.47 ohm to an emitter, against 22.1 and 1.71 ohm before). Our own script ``layout/wiring.py`` measures the RF nets' resistance on the built GDS, and ``make wiring`` reruns noise and sparam at every corner with it.
     - ``tests/test_wiring.py`` (a planted narrow strap), and ``make wiring`` at every corner, 09:17 UTC on commit 9627434 (README)
   * - 19
     - The replica's emitter resistor returned through 2.3 ohm of Metal1 shared in part with Q3's emitter resistor, while Q1's emitter returns off the core.
     - serious
     - The replica's return has its own path (1.16 ohm), and with 0.63 ohm to its emitters it makes 1.78 ohm against ten times Q1's lumped emitter wiring (1.80 ohm).
     - trim bench at every corner with 20 samples, and the replica's return in ``make wiring``'s resistance table
   * - 22
     - ``make wiring`` at two corners would let the work close with the noise figure over 5 dB once wiring is counted.
     - serious
     - ``make wiring`` runs all five corners and fails when nf_max, s21_min, s11_max or mu_min misses its limit.
     - ``make wiring``
   * - 23
     - A faster Q2 cannot be paid from the vref follower's sink, which start-up at code 15 at ss_cold needs.
     - serious
     - The budget is paid from Q3 (3.5 to 3.2 mA). The sink stays. The budget is in ``doc/architecture.rst``.
     - supply_current and startup_settle

Review of the second-stage plan
-------------------------------

The plan for the new stage 2 (``doc/architecture.rst``) was read by one fresh reviewer with the specification alone, who worked the cases through with twelve small decks of its own on the kit's models.
It showed one serious fault, which was fixed before the work.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 26
     - The planned circuit fault, Cc at a tenth of its area, lowers the gain by only 0.7 to 0.8 dB at every corner, so no binding row fails and the faults check would fail.
     - serious
     - The fault is Q3's unbypassed emitter resistor drawn 2 um wide instead of 8 um. On the schematic it takes the least S21 at ss_hot from 15.5 to 4.8 dB.
     - the faults check of signoff run
   * - 27
     - Stage 2's output intercept is about +6.5 dBm, set by Q3's base-emitter nonlinearity. Reaching -10 dBm at 17 dB of gain needs about 4.6 dB more from Q3, far more current than the 0.76 mA left under 10 mA, and -12 dBm needs about 0.8 mA more.
     - minor (stretch)
     - The -10 dBm aim was dropped. After extraction Q3's current went from 3.2 to 3.8 mA, which took the model's IIP3 at ff_hot from -13.1 to -11.8 dBm and the supply current at tt to 9.82 mA, so the specification's -12 dBm is met at every corner.
     - ``make linearity`` and the model's iip3 row
   * - 28
     - The plan's own spread is 2.40 dB at ss_hot on the schematic, against 1.5 dB. Lpk1's lift at c1 varies from 1.4 dB (ss_hot) to 4.4 dB (ff_cold), so a fixed tilt cannot centre every corner.
     - minor (stretch)
     - No change. The gain_flatness row is recorded as missed, with its best figure, in ``signoff/pending``.
     - the model's gain_flatness row
   * - 29
     - Q3's current moves by about 10% from ss_cold to ss_hot (3.30 to 2.97 mA), and by 17% for a 10% change in the stack current. Q2's Vce at ff_hot reaches 1.5 V if the stack current falls 25%.
     - minor
     - The stack current is eleven fixed units of trim_dac, outside the trim code, so the code does not move it.
     - dc bench, vce_max at 2.625 V at every corner
   * - 30
     - The stack's top sits at 1.97 V at ss_cold, which leaves 0.41 V for trim_dac's output device.
     - minor
     - No change. The output units carry 9 uA each and stay in saturation at 0.41 V (operating point at ss_cold, Q3 at 3.31 mA as at the other corners).
     - dc bench at ss_cold
   * - 31
     - The plan called Q2's new current about three times the old. It is 2.3 times.
     - minor
     - The plan's text was corrected.
     -

Found sound by the reviewer: the headroom at ff_hot (Q2 1.39 V at most) and at ss_cold (nothing saturates), the stack's arithmetic, the supply budget, stage 2's gain of -2.5 to -3.0 dB, and stability (Q3's input goes slightly negative at ff_cold between 3 and 7 GHz from the partial bypass, and a kick at e2 decays 8 to 14 times within 5 ns at every corner).
Not checked by it: the follower's sink at start-up, the input ladder and stage 1, mu of the whole amplifier, and mismatch.

Review of the rebalanced release
--------------------------------

The release with the resistor-set second stage was read as a design review against the kit's process specification (its tables of current density and breakdown voltages), and a fresh reader of the plan for its repair added findings 39 to 43; finding 44 belongs to the gain-step bypass, which is not built yet (``signoff/pending``).
The figures below come from the runs named in each row: ``signoff run signoff/asalna.toml`` in the work tree at commit df14eef (21:26 to 21:41 UTC, SIGNOFF PASS), ``make wiring`` at commit df14eef (21:26 to 21:28 UTC), and ``make ratings`` at commit df14eef (21:28 to 21:53 UTC), all on 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - 32
     - Q2's bleeder, an rppd 0.5 um wide with one contact a head, carried 1.33 mA at ff_cold, 2.2 times the kit's width limit and 4.4 times its contact limit; nothing checked current density.
     - serious
     - The bleeder is 3 um wide with 8 contacts a head, and our own check judges every DC conductor of the three drawn blocks (``doc/design_notes.rst``, "Current density on every conductor").
     - row current_density at every corner: worst 0.801 (lpk1's Metal2, 4.39 mA, ff_hot); tests/test_density.py
   * - 33
     - Q3's and Q1's whole currents reached lpk and lpk1 on Metal3 1.0 and 1.6 um wide, and R_L had 11 contacts a head for 3.9 mA.
     - serious
     - lpk and lpk1 run on TopMetal1; R1 and R_L are 7 um wide with 20 contacts a head; lpk1's Metal2 beside R1 is 2.74 um wide. lpk (1.795 ohm) and lpk1 (2.073 ohm) are part of the wiring that the benches carry.
     - row current_density; ``make wiring``
   * - 34
     - Extraction merged the replica's four Nx=1 devices into one, so the replica took one device's mismatch; untrimmed 21.4% at ff_hot, and two readings of +19.0 and +19.1% outside the range that the trim corrects. The README quoted I_set's range, -16% to +24%.
     - serious
     - Each replica device has its own emitter resistor (about 40 ohm), so the four stay apart. The README and datasheet give the correctable range, 19.15% below to 18.75% above the target (38/47 to 38/32 of it).
     - test_replica_is_four_single_devices in tests/test_extracted.py; rows ic_error_max and ic_untrimmed_spread with 20 samples at every corner
   * - 35
     - The wiring script measured four nets of thirteen, from the label; with every net added the noise figure at ss_hot was 4.81 dB.
     - serious
     - ``make wiring`` measures every net that carries signal or supply current and ten ground returns (README, "RF wiring"). A longer cb stack and a Metal2 bridge under the ce1 riser bring the noise figure at ss_hot to 4.794 dB.
     - ``make wiring``: NF 4.794 dB, S21 14.633 dB, S11 -11.292 dB, mu 1.083, all at ss_hot
   * - 36
     - A 0 dBm, 6.5 GHz burst pulled cb from 1.98 to 1.09 V, and +10 dBm took Q1's reverse base-emitter voltage to 1.54 V; no input rating was given.
     - moderate
     - ``make ratings`` records bursts of -30 to +10 dBm at tt, ss_cold and ff_hot, and the datasheet rates the input power from them (``doc/ratings.rst``). The cascode base was not made stiffer: its 20 ns droop is Ccb's (60 by 60 um) charge against the rectified base currents, a stiffer divider within the 0.18 mA left under the 10 mA supply at tt would not move it, and an npn follower would need its base near 2.85 V, above the least supply.
     - ``make ratings``, burst part; tests/test_ratings.py
   * - 37
     - A 10 ns supply ramp held seven HBTs above 1.5 V for 35 to 160 ns at ff_hot.
     - moderate
     - ``make ratings`` records ramps of 10, 100, 300 and 1000 ns at ff_hot and ss_cold at codes 0, 6 and 15; the datasheet states the fastest ramp for which no HBT passes 1.5 V.
     - ``make ratings``, ramp part
   * - 38
     - Stage 2 was described as flat within 0.5 dB, but spans 0.65 dB at tt and 0.94 dB at ss_hot from c1 to rf_out.
     - minor
     - ``cells/rf_core.spice`` and ``signoff/pending`` give the measured spans: 0.72, 0.94, 1.04, 0.45 and 0.51 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot (stage_gain bench, 20:48 UTC, commit 7f0f8fc).
     - ``signoff sim benches/stages.toml stage_gain``
   * - 39
     - The extracted netlist holds no metal resistance, so its operating point gives no currents in the metal.
     - serious
     - The check solves the networks that ``layout/wiring.py`` extracts, with every terminal's current from the operating point of a copy of the extracted netlist with a 0 V source on each terminal. Magic's reduced networks first put bus currents on the wrong pieces; probes along every metal and the other changes in ``doc/design_notes.rst`` fixed that.
     - tests/test_density.py (a strip and a contact array with known answers, two parallel paths in both orders, a stack that a line only crosses, a bar that the current crosses, broken inputs that fail)
   * - 40
     - "No sample ends at a code end" fails a correct design about one time in four.
     - serious
     - The trim row judges no reading outside the correctable range and every trimmed error within 4%, and prints each reading's margin to that range.
     - trim row; test_read_margin and test_correctable_range_from_the_dac in tests/test_trim.py
   * - 41
     - Six coils through EM fill three hours before design work.
     - serious
     - Not done here: the coils drawn as the kit's spirals and modelled from EM are the next work but one (``signoff/pending``, coils_from_em).
     - none yet
   * - 42
     - With drawn coils the noise figure at ss_hot can pass 5.0 dB, which a fit with no temperature term cannot show.
     - serious
     - Not done here, as finding 41; the noise figure with every net's wiring is now 4.779 dB at ss_hot, so the coils' share has 0.22 dB before the limit.
     - none yet
   * - 43
     - Emitter resistors on Q1's four devices would cost 0.11 dB of noise figure and keep apart devices that already are.
     - minor
     - Only the replica is ballasted; Q1's four Nx=10 devices share their emitter as before.
     - test_input_device_is_four_devices_of_ten in tests/test_extracted.py
   * - 45
     - ``make sim`` stopped in a fresh clone because it did not build the layouts, and the README opened without the block diagram.
     - moderate
     - ``make sim`` builds the layouts and the model first; the README opens with what the IP is, its block diagram and its results.
     - ``make sim`` in a fresh clone of commit 06adfe1 with an empty HOME (2026-12-24, 22:19 to 22:28 UTC), which built the layouts and the model and ran its seven benches at tt
   * - 46
     - Over 240 ff_hot samples, sample 204 read beyond the correctable range and ended 5.5% off (7.2% with 50 uA into the pin).
     - serious
     - The vref follower is Nx=2, so the replica's Vcb follows Q1's; R_B is 10 kohm.
     - ``make trim_samples``: worst 3.44%, 3.10% with 50 uA into the pin
   * - 47
     - With iref absent and vcc at 2.625 V, Q2's Vce reached 1.81 to 1.96 V, and the datasheet did not require iref.
     - moderate
     - The datasheet requires iref whenever vcc is applied.
     - scratch operating points, iref absent
