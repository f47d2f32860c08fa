# asalna

asalna is a 3.1 to 10.6 GHz ultra-wideband low-noise amplifier for the receive front end of a UWB radio in IHP SG13G2.
It is delivered as one hard IP block with a trimmed bias.
The input is an inductively degenerated npn13G2 stage whose input capacitance is the last resonator of a third-order Chebyshev bandpass ladder, so the match is wideband while the device stays noise-matched.
A cascoded Darlington stage with a shunt-peaked resistive load follows and drives the mixer (100 ohm in parallel with 150 fF).
An op-amp servo holds a replica of the input device at a reference current that a 4-bit DAC scales, and the input device mirrors the replica.

This release adds the Verilog-A model fitted to the extracted amplifier at every corner, its IIP3 and flatness sweeps, Touchstone files and the datasheet (`doc/datasheet.md`), which also holds the block diagram, the pins and the trim procedure.
The core is drawn: rf_core, bias_opamp and trim_dac are laid out in Magic, clean in the kit's DRC and in LVS, and every row is judged on their extracted netlists. The input ladder and the coils stay as models off the core.

There is no logic in asalna. The trim code is a static pin held by the radio's register bank, so there is no RTL, no OpenROAD flow and no logic bench.

## Results

The extracted figures come from `.ci/run` in a fresh clone of commit f91f601, started on 2026-12-24 at 03:53 UTC, with rf_core, bias_opamp and trim_dac extracted (capacitance only). The circuit is that of commit 978a026, and every row that existed there gives the same figure to the last digit as its work-tree sign-off on 2026-12-24 at 01:01 UTC. The schematic figures come from `signoff sim signoff/asalna.toml BENCH --corner CORNER --schematic` on the same circuit, run bench by bench on 2026-12-24 at 01:10 UTC.
The five corners are the specification's: tt (2.5 V, 27 C), ss_cold and ss_hot (2.375 V, -20 and 85 C, slow passives and HBTs), ff_cold and ff_hot (2.625 V, -20 and 85 C, fast passives and HBTs).
The trim rows hold 20 fixed-seed mismatch samples at each corner.

| Row | Limit | Schematic, worst | Extracted, tt | Extracted, worst | Status |
|---|---|---|---|---|---|
| S21, 3.1 to 10.6 GHz | at least 12 dB | 15.84 dB, ff_hot | 17.19 dB | 15.01 dB, ss_hot | met |
| Noise figure, 3.1 to 10.6 GHz | at most 5.0 dB | 4.33 dB, ss_hot | 3.11 dB | 4.66 dB, ss_hot | met |
| S11, 3.1 to 10.6 GHz | at most -7 dB | -11.26 dB, ff_cold | -13.31 dB | -11.76 dB, ff_cold | met |
| mu, 0.5 to 30 GHz | above 1 | 1.134, ss_hot | 1.115 | 1.104, ss_hot | met |
| Tone gain, -40 dBm at 6.5 GHz, transient | at least 12 dB | 16.30 dB, ff_hot | 18.29 dB | 16.94 dB, ff_hot | met |
| Q1 current after trim | within 4% | 2.77%, ff_hot | 1.36% | 3.54%, ff_hot sample 19 | met |
| Q1 current before trim (printed) | none | 9.27%, ff_hot | | 11.64% | printed |
| Bias loop phase margin, codes 0, 6, 15 | at least 55 deg | 72.5 deg, ff_cold | 84.3 deg | 71.9 deg, ff_cold | met |
| Start-up to 1%, codes 0, 6, 15 | at most 2 us | 0.36 us, ss_hot | 0.19 us | 0.36 us, ss_hot | met |
| Highest HBT Vce at 2.625 V | at most 1.5 V | 1.40 V, ff_hot | 1.29 V | 1.40 V, ff_hot (Q2) | met |
| Supply current at 2.5 V, 27 C | at most 10 mA | 8.87 mA | 8.87 mA | (tt only) | met |
| Model gain against transistors, 6.5 GHz | within 1 dB | | 0.085 dB | 0.166 dB, ss_cold | met |
| IIP3 at 6.5 GHz (stretch, model) | at least -12 dBm | | -22.1 dBm | -25.0 dBm, ss_hot | missed |
| Gain flatness, 3.1 to 10.6 GHz (stretch, model) | within 1.5 dB | | 6.74 dB | 10.40 dB, ff_cold | missed |

Every binding row is met on the extracted core. We aim for more margin on the schematic than the specification asks (noise figure 4.5 dB, mu 1.1, trimmed current 3%), and two of those aims are missed after extraction or mismatch: the noise figure at ss_hot (4.66 dB) and the trimmed current at ff_hot (3.54% in one sample). mu holds 1.104.
The design notes say why, and what was tried.
`signoff/pending`, which CI prints, holds no open row in this release.
The design's failures and their fixes are in `doc/design_notes.rst`, the reviews in `doc/design_review.rst`, and the crossing runs in `doc/crossings.rst`.

The op-amp's inputs (x and vref) sit near 1.13 V at tt and between 0.98 and 1.28 V over the corners (dc bench, extracted), inside the PMOS pair's range. During start-up x rises up to 0.4 V above vref while all of I_set flows through R_X.

### Drawn blocks

| Block | Size | Matching | Own row (configuration) |
|---|---|---|---|
| rf_core | 57,875 um2 | Q1's four Nx=10 devices and the replica's four Nx=1 devices interleaved in one row about its centre, dummies at the ends | S21 at 6.5 GHz of the whole amplifier, at least 14 dB (signoff/rf_core.toml) |
| bias_opamp | 94.8 by 62.0 um | input pair and load mirror as common-centroid rows (ABBA) with dummies, degeneration resistors interleaved | open-loop gain, at least 45 dB (signoff/bias_opamp.toml) |
| trim_dac | 82.3 by 127.5 um | 60 PMOS units in one common-centroid array inside a ring of dummies, the NMOS mirror likewise | code-15 to code-0 ratio within 1% of 47/32 (signoff/trim_dac.toml) |

Each configuration of kind analog runs the block's row at tt, ss_hot and ff_cold and ends SIGNOFF PASS. Our own scripts for rule LU.b and the wide-metal spacing (`layout/rules.py`) find nothing in the three GDS files, and their tests in `tests/test_rules.py` plant small cases that break each rule.
Pictures of the blocks are in `doc/plots/`.

Four faults are planted by signoff in a copy of the project, as patches in `tests/faults/`. The figures are from the faults check of the CI run above.

| Fault | Caught by |
|---|---|
| the ladder's shunt capacitor at a tenth of its area | row s11_max (S11 near -2.1 dB at ss_hot) |
| one unit of the DAC array typed into the wrong bit in the layout script | LVS of trim_dac |
| Q3's emitter bypass Ce3 at a tenth of its area, in the layout script and the schematic | row s21_min (10.4 dB at ss_hot) |
| the model's forward transfer counted twice in the Verilog-A code | the model-code test, `tests/test_model_code.py` |

With Ce3 at a tenth, the model at tt follows the transistors: its gain at 6.5 GHz falls from 18.26 to 15.59 dB and its flatness from 6.74 to 2.40 dB. Both pairs come from the model bench at tt on commit d9f9998, whose third-order fit came before the one in this release: the first figure from its CI run (started 03:26 UTC), the second from `signoff sim signoff/asalna.toml model --corner tt` in a copy with the patch applied, finished on 2026-12-24 at 03:44 UTC.

## Getting started

The project needs the machine's EDA image: ngspice 45, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`), the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`.
`signoff` is the project's sign-off, and only a run whose last line is SIGNOFF PASS is signed off. This release ends SIGNOFF PASS for asalna and for each drawn block. The two stretch rows that the model misses, IIP3 and gain flatness, are printed and gate nothing.

```
make sim     # the whole amplifier on every bench at tt (CORNER=ss_hot for another corner)
make test    # the drawn blocks from their scripts, then the tests
```

`make sim` and `make test` set up a Python environment in `.venv` with numpy, scipy, scikit-rf, matplotlib and pytest. `make layout` draws the three blocks into `build/layout/`, `make model` compiles the Verilog-A model with OpenVAF into `build/asalna_lna.osdi`, `make signoff` runs the whole sign-off at every corner, and `.ci/run` does all of it from a fresh clone, with every configuration in `signoff/`.

Outside CI:

| Target | What it does |
|---|---|
| `make crossings` | the benches at the range crossings, results in `build/crossings.log`, recorded in `doc/crossings.rst` |
| `make linearity` | the two-tone sweep on the extracted transistors at `LINEARITY_CORNERS` (tt unless given), recorded in `doc/model.rst` |
| `make touchstone` | the model bench at every corner, then `build/touchstone/asalna_CORNER.s2p` and the model cards in `build/model/` |
| `make datasheet` | the datasheet's curves in `doc/plots/` from the last sign-off run in `build/signoff/asalna` |
| `make pictures` | the layout pictures in `doc/plots/` |
| `make wiring` | rf_core's RF wiring resistance measured by Magic (`layout/wiring.py`), added to the extracted core for the noise and sparam benches at every corner and judged against the specification's limits, results in `build/wiring/` |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block: asalna (top), input_ladder, coil, rf_core, bias_opamp, trim_dac |
| layout/ | one Magic script per drawn block, the PCell and EXTBlock helpers they call, and our own LU.b and wide-metal rule scripts |
| va/ | the Verilog-A model asalna_lna |
| benches/ | ngspice testbenches: sparam, noise, tone, dc, loop, startup, their shared fixture, the drawn blocks' own benches (core_gain, opamp_gain, dac_ratio), the crossing corners and the transistors' two-tone sweep |
| asalna_meas/ | Python reduction of the benches' output (S-parameters, mu, noise figure, tone gain, two-tone IIP3, bias guard), the trim procedure and the model bench with its fit |
| tests/ | pytest tests of asalna_meas, of the compiled model and of the rule scripts, their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | the sign-off configurations (asalna, and one per drawn block), the locked limits and the list of open items |
| doc/ | datasheet and its curves with their scripts, the model, design review, design notes, crossing runs and the layout pictures |

## Benches

Each bench feeds the amplifier from a 50 ohm source, loads it with the mixer model, feeds iref from a 50 uA source with 1 Mohm across it, and drives the trim pins through 1 kohm.
Every bench with an operating point prints Q1's current and x - vref, and its figures exist only when Q1 lies within 10% of the current that its code sets.
Q1's current is the mean of the current into vcc1 (Q1's collector current less the cascode's base current) and the current in the emitter coil Le (plus Q1's base current), because device names do not survive extraction. The trim's reading is the vcc1 pin alone, as a user would take it.

| Bench | Analysis | Figures |
|---|---|---|
| sparam | AC from port 1 then port 2, 0.5 to 30 GHz; port 1 at 50 ohm, port 2 at 100 ohm with the 150 fF across it | s21_min_db, s11_max_db, mu_min |
| noise | .noise, input-referred, the source's noise taken at 290 K | nf_max_db |
| tone | 20 ns transient from the operating point, single-bin transform over the last 65 cycles | gain_db |
| dc | supply ramp to steady state | icc_ma, vce_max_v (every HBT, the vref follower too) |
| loop | Tian's loop gain at the bias node, loop left closed, codes 0, 6 and 15 | phase_margin_deg (worst) |
| startup | supply and iref ramped in 1 us, codes 0, 6 and 15 | settle_us (worst) |
| trim | reading at 27 C and 2.5 V with code 6, code picked in Python, Q1's current at the corner | ic_error_pct, ic_untrimmed_pct |
| model | the extracted amplifier's Y-parameters, noise at 25, 50 and 100 ohm and tone at -40 and -35 dBm; the model fitted, then run in the same deck forms and in a two-tone sweep (`doc/model.rst`) | gain_error_db, iip3_dbm, flatness_db, noise figures of both |
