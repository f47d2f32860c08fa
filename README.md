# asalna

asalna is a low-noise amplifier for the receive front end of an ultra-wideband radio, from 3.1 to 10.6 GHz, in IHP SG13G2.
It takes a 50 ohm antenna signal and drives a mixer input of 100 ohm in parallel with 150 fF, from a 2.5 V supply at under 10 mA.
It is delivered as one hard IP block with a trimmed bias, a datasheet (`doc/datasheet.md`), a Verilog-A model and Touchstone files.

The input is an inductively degenerated npn13G2 stage whose input capacitance is the last resonator of a third-order Chebyshev bandpass ladder, so the match is wideband while the device stays noise-matched.
A cascoded Darlington stage follows and drives the mixer. Its gain is set by resistors, Q3's shunt-peaked load over its emitter resistor.
An op-amp servo holds a replica of the input device at a reference current that a 4-bit DAC scales, and the input device mirrors the replica.
rf_core, bias_opamp and trim_dac are drawn in Magic and signed off on their extracted netlists; the input ladder and the coils stay as models off the core.

```
           input_ladder                     rf_core (drawn)                               off-core coils
rf_in --C1--L1--+--Cdc--Lb--+-- b1 [Q1 x4, Cbe] -- cascode -- R1 -- lpk1 -- Lpk1 -- vcc1
                |           |         |                        |
             L2 || C2      R_B        e1 -- Le -- gnd          Cc -- Q2 -> Q3 (R_E3a + R_E3b || Ce3) -- cascode -- R_L -- lpk -- Lpk -- vcc
                |           |                                                                        |
               gnd        bias                                                                     Cout -- rf_out
                            |
   iref -> trim_dac --I_set--> x: replica, four Nx=1 npn13G2 (Q1 / 10), each on its own 40 ohm ---- bias_opamp (+)
          (drawn)  trim[3:0]    R_X from x to vref; vref = cascode base - Vbe (npn follower Qf) -- bias_opamp (-)
                                bias_opamp (drawn) out ------------------------------------------ bias
```

There is no logic in asalna. The trim code is a static pin held by the radio's register bank, so there is no RTL, no OpenROAD flow and no logic bench.

The drawn core meets the kit's reliability limits. Every DC conductor of the three drawn blocks is judged against the kit's current density by our own check, a row of `signoff/asalna.toml` at every corner; every net that carries signal or supply current is measured from the block's edge and added to the noise and S-parameter benches by `make wiring`; the replica's four devices stay four through extraction, each with its own emitter resistor and its own mismatch draw; and the datasheet gives absolute maximum ratings for supply, input power and temperature from recorded runs (`make ratings`, `doc/ratings.rst`).

This release makes the trim hold beyond the sign-off's 20 samples a corner. On the last release, one of 240 mismatch samples at ff_hot (sample 204) read outside the range that the codes correct and ended 5.5% off the target (7.2% with 50 uA into the pin), and the parts drifted up by 1.6% on average from the reading to ff_hot. The vref follower is now Nx=2, at the cascode's current density, so the replica's base-collector voltage follows Q1's where avalanche current moves their base currents at ff_hot, and R_B is 10 kohm, whose drop of the base current narrows the spread of Q1's ratio to its replica (`doc/design_notes.rst`, "Trim beyond the sign-off's samples").

## Results

The figures come from `signoff run signoff/asalna.toml` in the CI run of commit c30f23c in a clean clone with an empty HOME (2026-12-25, 07:09 to 07:22 UTC), which ended SIGNOFF PASS, with rf_core, bias_opamp and trim_dac extracted (capacitance only). The last release's column is its own work-tree run (commit df14eef, 2026-12-24, 21:26 to 21:41 UTC).
The five corners are the specification's: tt (2.5 V, 27 C), ss_cold and ss_hot (2.375 V, -20 and 85 C, slow passives and HBTs), ff_cold and ff_hot (2.625 V, -20 and 85 C, fast passives and HBTs).
The trim rows hold 20 fixed-seed mismatch samples at each corner, and `make trim_samples` holds 240 at ff_hot (below).

| Row | Limit | Last release, worst | tt | Worst | Status |
|---|---|---|---|---|---|
| S21, 3.1 to 10.6 GHz | at least 12 dB | 15.24 dB, ss_hot | 17.06 dB | 15.24 dB, ss_hot | met |
| Noise figure, 3.1 to 10.6 GHz | at most 5.0 dB | 4.64 dB, ss_hot | 3.18 dB | 4.63 dB, ss_hot | met |
| S11, 3.1 to 10.6 GHz | at most -7 dB | -11.47 dB, ss_hot | -12.96 dB | -11.47 dB, ss_hot | met |
| mu, 0.5 to 30 GHz | above 1 | 1.087, ss_hot | 1.097 | 1.087, ss_hot | met |
| Tone gain, -40 dBm at 6.5 GHz, transient | at least 12 dB | 15.49 dB, ss_hot | 17.21 dB | 15.50 dB, ss_hot | met |
| Q1 current after trim | within 4% | 3.14%, ff_hot sample 17 | 0.71% (median) | 2.16%, ff_cold sample 9 | met |
| Q1 current before trim (printed) | none | 13.22%, ff_hot sample 12 | 1.59% (median) | 10.25%, ff_cold sample 11 | printed |
| Reading's margin to the correctable range (our own) | at least 0 | 7.40%, ff_cold sample 12 | 17.38% (median) | 10.03%, ff_cold sample 11 | met |
| Bias loop phase margin, codes 0, 6, 15 | at least 55 deg | 71.9 deg, ff_cold | 83.7 deg | 70.2 deg, ff_cold | met |
| Start-up to 1%, codes 0, 6, 15 | at most 2 us | 0.36 us, ss_hot | 0.19 us | 0.40 us, ss_hot | met |
| Highest HBT Vce at 2.625 V | at most 1.5 V | 1.33 V, ff_hot | 1.25 V | 1.33 V, ff_hot | met |
| Supply current at 2.5 V, 27 C | at most 10 mA | 9.82 mA | 9.82 mA | (tt only) | met |
| Current density, every DC conductor, code 15 (our own) | at most 1 of the kit's limit | 0.801, ff_hot | 0.787 | 0.792, ff_cold | met |
| Model gain against transistors, 6.5 GHz | within 1 dB | 0.036 dB, tt | 0.034 dB | 0.034 dB, tt | met |
| IIP3 at 6.5 GHz (stretch, model) | at least -12 dBm | -11.5 dBm, ff_hot | -10.7 dBm | -11.6 dBm, ff_hot | met |
| Gain flatness, 3.1 to 10.6 GHz (stretch, model) | within 1.5 dB | 2.86 dB, ff_hot | 2.12 dB | 2.78 dB, ff_hot | missed |
| Group delay variation, 3.1 to 10.6 GHz (stretch, our own) | at most 100 ps | 121.1 ps, ff_hot | 108.9 ps | 121.9 ps, ff_hot | missed |

Every binding row is met on the extracted core, and so is the stretch row for IIP3. Gain flatness is missed at every corner and group delay variation at every corner but ss_cold (98.8 ps); both stand in `signoff/pending` with their best figures.
The model fits the output admittance with its conductance held non-negative up to 300 GHz, because every fit within the tolerance dipped below zero conductance between 60 and 90 GHz, far above the sweep (`asalna_meas/fit.py`).
The trim corrects a code-6 reading from 19.15% below the target to 18.75% above it (38/47 to 38/32 of the target).
`make trim_samples` (2026-12-25, 07:24 to 07:34 UTC, commit c30f23c) trims ff_hot, where the drift from the reading is largest, over 240 samples, once with the benches' reference (49.2 uA reaches the pin) and once with 50 uA into the pin.

| Trim at ff_hot, 240 samples | Benches' reference | 50 uA into the pin | Limit |
|---|---|---|---|
| Worst error after trim | 3.44%, sample 218 | 3.10%, sample 40 | within 4% |
| Mean and sigma of the error after trim | +0.78%, 0.89% | +1.05%, 0.92% | none |
| Least margin of a reading to the correctable range | 8.74%, sample 133 | 7.18%, sample 133 | at least 0 |
| The same on the last release | worst 5.48% (sample 204, read +21.6%) | worst 7.16% (sample 204, read +23.3%) | |

We aim for more margin than the specification asks: noise figure 4.5 dB with the wiring resistance, mu 1.1, trimmed current 3%, supply current 9.5 mA, least S21 14 dB, S11 -9 dB. The noise figure (4.779 dB at ss_hot with every net's wiring), mu (1.087 at ss_hot), the trimmed current (3.44% in one of the 240 ff_hot samples) and the supply current (9.82 mA, spent on Q3 for the intercept) miss those aims.

### RF wiring

Sign-off extracts capacitance only. `make wiring` (2026-12-25, 07:00 to 07:02 UTC, on the layout of commit 881cb0e) measured every net that carries signal or supply current and the ground returns with `layout/wiring.py`, each from the net's label (at the block's edge for the block's pins) to each terminal with the others open; lumped is the one resistor that dissipates as much with the current shared equally. It then ran the noise and sparam benches at every corner with all these networks added to the extracted core.

| Net | Terminals | Worst (ohm) | Lumped (ohm) | Worst at |
|---|---|---|---|---|
| b1 | 4 | 1.362 | 0.559 | HBT base (113.47, 38.86) |
| e1 | 4 | 0.470 | 0.180 | HBT emitter (52.27, 40.00) |
| ce1 | 5 | 5.308 | 1.913 | HBT collector (148.72, 41.13) |
| c1 | 1 | 0.012 | 0.012 | HBT collector (100.50, 65.13) |
| cb | 3 | 4.111 | 1.973 | HBT base (189.70, 94.86) |
| lpk1 | 1 | 2.073 | 2.073 | rppd head (100.33, 72.98) |
| b2 | 1 | 3.242 | 3.242 | HBT base (144.28, 73.14) |
| c2 | 1 | 0.039 | 0.039 | HBT collector (144.28, 70.87) |
| e2 | 5 | 10.786 | 3.403 | HBT base (170.20, 70.86) |
| e3 | 4 | 2.152 | 0.644 | HBT emitter (170.20, 72.00) |
| e3b | 3 | 0.788 | 0.196 | rppd head (233.50, 60.59) |
| ce3 | 5 | 3.169 | 0.876 | HBT collector (170.20, 73.13) |
| c3 | 1 | 0.033 | 0.033 | HBT collector (189.70, 97.13) |
| lpk | 1 | 1.795 | 1.795 | rppd head (205.83, 102.77) |
| rf_out | 1 | 1.034 | 1.034 | MIM bottom plate (211.00, 121.50) |
| vcc | 3 | 16.507 | 4.465 | rppd head (120.00, 185.08) |
| istack | 2 | 15.554 | 14.278 | HBT base (205.00, 188.86) |
| x | 4 | 33.992 | 12.703 | HBT collector (166.35, 41.13) |
| vref | 1 | 6.163 | 6.163 | HBT emitter (80.00, 190.00) |
| ground return: q1 ties | 4 | 0.860 | 0.687 | HBT substrate ties (39.47, 39.34) |
| ground return: q3 emitter resistor | 1 | 0.469 | 0.469 | rppd head (233.33, 55.22) |
| ground return: q3 emitter bypass | 1 | 0.171 | 0.171 | MIM bottom plate (224.00, 27.00) |
| ground return: replica emitter resistor | 4 | 3.044 | 1.510 | rppd head (34.82, 52.03) |
| ground return: bleeder | 1 | 3.627 | 3.627 | rppd head (158.33, 79.66) |
| ground return: cb divider | 1 | 3.436 | 3.436 | rppd head (110.00, 202.08) |
| ground return: cb bypass | 1 | 0.897 | 0.897 | MIM bottom plate (160.00, 136.00) |
| ground return: q2 collector bypass | 1 | 1.090 | 1.090 | MIM bottom plate (149.30, 92.00) |
| ground return: vref sink | 1 | 3.137 | 3.137 | rppd head (92.17, 196.80) |
| ground return: stack resistor | 1 | 5.497 | 5.497 | rppd head (232.00, 193.18) |

| Corner | NF max (dB) | S21 min (dB) | S11 max (dB) | mu min |
|---|---|---|---|---|
| tt | 3.313 | 16.425 | -12.996 | 1.093 |
| ss_cold | 3.367 | 16.676 | -14.444 | 1.085 |
| ss_hot | 4.779 | 14.625 | -11.285 | 1.083 |
| ff_cold | 2.510 | 17.926 | -11.835 | 1.105 |
| ff_hot | 3.536 | 15.924 | -11.541 | 1.103 |
| worst | 4.779 (ss_hot) | 14.625 (ss_hot) | -11.285 (ss_hot) | 1.083 (ss_hot) |
| limit | at most 5 | at least 12 | at most -7 | at least 1 |

Every row is met at every corner with the wiring of every net; the noise figure at ss_hot is 4.779 dB against the 4.8 dB we hold with the wiring, and the 5.0 dB limit.
The bias nets istack, x and vref carry small currents (the stack's 0.1 mA, the replica's 0.35 mA), and vcc's highest figure is to a resistor head of the bias network at (120.00, 185.08); the benches carry every one of these networks.

The design's failures and their fixes are in `doc/design_notes.rst`, the reviews in `doc/design_review.rst`, and the crossing runs in `doc/crossings.rst`.

The op-amp's inputs (x and vref) sit near 1.13 V at tt and between 0.98 and 1.28 V over the corners (dc bench of the last release, extracted; stage 1 and the bias loop are unchanged), inside the PMOS pair's range. During start-up x rises up to 0.4 V above vref while all of I_set flows through R_X.

### Drawn blocks

| Block | Size | Matching | Own row (configuration) |
|---|---|---|---|
| rf_core | 57,431 um2 | Q1's four Nx=10 devices and the replica's four Nx=1 devices interleaved in one row about its centre, dummies at the ends; Q1's base fed by an H-tree on TopMetal2 and its emitter by a TopMetal1 spine, both from the row's centre; the replica's four emitter resistors on their own return | S21 at 6.5 GHz of the whole amplifier, at least 14 dB (signoff/rf_core.toml) |
| bias_opamp | 94.8 by 62.0 um | input pair and load mirror as common-centroid rows (ABBA) with dummies, degeneration resistors interleaved | open-loop gain, at least 45 dB (signoff/bias_opamp.toml) |
| trim_dac | 82.3 by 127.5 um | 60 PMOS units in one common-centroid array inside a ring of dummies, the NMOS mirror likewise | code-15 to code-0 ratio within 1% of 47/32 (signoff/trim_dac.toml) |

Each configuration of kind analog runs the block's row at tt, ss_hot and ff_cold and ends SIGNOFF PASS. Our own scripts for rule LU.b and the wide-metal spacing (`layout/rules.py`) find nothing in the three GDS files, and their tests in `tests/test_rules.py` plant small cases that break each rule.
Pictures of the blocks are in `doc/plots/`.

Four faults are planted by signoff in a copy of the project, as patches in `tests/faults/`. The figures are from the faults check of the sign-off run above.

| Fault | Caught by |
|---|---|
| the ladder's shunt capacitor at a tenth of its area | row s11_max (S11 -2.04 dB at ss_hot) |
| one unit of the DAC array typed into the wrong bit in the layout script | LVS of trim_dac |
| Q3's unbypassed emitter resistor drawn 2 um wide instead of 8 um, in the layout script and the schematic | row s21_min (4.32 dB at ss_hot) |
| the model's forward transfer counted twice in the Verilog-A code | the model-code test, `tests/test_model_code.py` |

The ladder's fault moves the model too. In a copy with the patch applied, `signoff sim signoff/asalna.toml model --corner tt` (2026-12-24, 09:35 to 09:42 UTC, commit 4c75004) fits the model to the faulty amplifier, and its gain at 6.5 GHz falls from 17.09 to 16.42 dB, its flatness rises from 2.03 to 3.71 dB and its IIP3 moves from -10.79 to -9.09 dBm. The same run on the fault in Q3's emitter resistor stops, because the transistors' third-order product at -50 and -45 dBm is then 1.20 dB off a cube and the fit refuses it (09:24 to 09:32 UTC, commit 9627434).

## Getting started

The project needs the machine's EDA image: ngspice 45, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`), the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`.
`signoff` is the project's sign-off, and only a run whose last line is SIGNOFF PASS is signed off. This release ends SIGNOFF PASS for asalna and for each drawn block. The stretch rows missed, gain flatness and group delay variation, are printed and gate nothing.

```
make sim     # the whole amplifier at tt on the sparam, noise, tone, dc, loop, startup and model benches (CORNER=ss_hot for another corner); trim and density run in make signoff
make test    # the drawn blocks from their scripts, then the tests
```

`make sim` and `make test` set up a Python environment in `.venv` with numpy, scipy, scikit-rf, matplotlib and pytest. `make layout` draws the three blocks into `build/layout/`, `make model` compiles the Verilog-A model with OpenVAF into `build/asalna_lna.osdi`, `make signoff` runs the whole sign-off at every corner, and `.ci/run` does all of it from a fresh clone, with every configuration in `signoff/`.

Outside CI:

| Target | What it does |
|---|---|
| `make crossings` | the benches at the range crossings, results in `build/crossings.log`, recorded in `doc/crossings.rst` |
| `make linearity` | the two-tone sweep and a single-tone compression sweep on the extracted transistors at `LINEARITY_CORNERS` (tt unless given), for IIP3 and input P1dB at 6.5 GHz, recorded in `doc/model.rst` |
| `make touchstone` | the model bench at every corner, then `build/touchstone/asalna_CORNER.s2p` and the model cards in `build/model/` |
| `make datasheet` | the datasheet's curves in `doc/plots/` from the last sign-off run in `build/signoff/asalna` |
| `make pictures` | the layout pictures in `doc/plots/` |
| `make trim_samples` | the trim at ff_hot over 240 mismatch samples (`benches/trim_samples.toml`), once with the benches' reference and once with 50 uA into the pin, every trimmed error held to 4%, output in `build/trim_samples.log` |
| `make wiring` | rf_core's RF wiring resistance measured by Magic (`layout/wiring.py`), added to the extracted core for the noise and sparam benches at every corner and judged against the specification's limits, results in `build/wiring/` |
| `make ratings` | input bursts of -30 to +10 dBm at tt, ss_cold and ff_hot, supply ramps of 10 ns to 1 us at ff_hot and ss_cold, and supplies of 2.7 to 2.9 V, each HBT's overstress recorded, results in `build/ratings/`, recorded in `doc/ratings.rst` |
| `signoff sim benches/stages.toml stage_gain` | each stage's gain across the band in the whole extracted amplifier |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block: asalna (top), input_ladder, coil, rf_core, bias_opamp, trim_dac |
| layout/ | one Magic script per drawn block, the PCell and EXTBlock helpers they call, our own LU.b and wide-metal rule scripts, and the RF wiring resistance script |
| va/ | the Verilog-A model asalna_lna |
| benches/ | ngspice testbenches: sparam, noise, tone, dc, loop, startup, burst and ramp (ratings), stage_gain, their shared fixture, the 240-sample trim configuration, the drawn blocks' own benches (core_gain, opamp_gain, dac_ratio), the crossing corners, the transistors' two-tone and compression sweeps, and the wiring configuration |
| asalna_meas/ | Python reduction of the benches' output (S-parameters, mu, group delay, noise figure, tone gain, two-tone IIP3, input P1dB, wiring table, bias guard, ratings, current density), the trim procedure and the model bench with its fit |
| tests/ | pytest tests of asalna_meas, of the compiled model and of the rule scripts, their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | the sign-off configurations (asalna, and one per drawn block), the locked limits and the list of open items |
| doc/ | the second stage's plan, datasheet and its curves with their scripts, the model, design review, design notes, crossing runs and the layout pictures |

## Benches

Each bench feeds the amplifier from a 50 ohm source, loads it with the mixer model, feeds iref from a 50 uA source with 1 Mohm across it, and drives the trim pins through 1 kohm.
Every bench with an operating point prints Q1's current and x - vref, and its figures exist only when Q1 lies within 10% of the current that its code sets.
Q1's current is the mean of the current into vcc1 (Q1's collector current less the cascode's base current) and the current in the emitter coil Le (plus Q1's base current), because device names do not survive extraction. The trim's reading is the vcc1 pin alone, as a user would take it.

| Bench | Analysis | Figures |
|---|---|---|
| sparam | AC from port 1 then port 2, 0.5 to 30 GHz; port 1 at 50 ohm, port 2 at 100 ohm with the 150 fF across it | s21_min_db, s11_max_db, mu_min, group_delay_ps |
| noise | .noise, input-referred, the source's noise taken at 290 K | nf_max_db |
| tone | 20 ns transient from the operating point, single-bin transform over the last 65 cycles | gain_db |
| dc | supply ramp to steady state | icc_ma, vce_max_v (every HBT, the vref follower too) |
| loop | Tian's loop gain at the bias node, loop left closed, codes 0, 6 and 15 | phase_margin_deg (worst) |
| startup | supply and iref ramped in 1 us, codes 0, 6 and 15 | settle_us (worst) |
| trim | reading at 27 C and 2.5 V with code 6, code picked in Python, Q1's current at the corner; `--reference pin` feeds iref from vcc through a source with 1 Mohm across it, sized so that 50.0 uA reaches the pin at 2.5 V | ic_error_pct, ic_untrimmed_pct |
| model | the extracted amplifier's Y-parameters, noise at 25, 50 and 100 ohm and tone at -40 and -35 dBm; the model fitted, then run in the same deck forms and in a two-tone sweep (`doc/model.rst`) | gain_error_db, iip3_dbm, flatness_db, noise figures of both |
