# asalna

asalna is a 3.1 to 10.6 GHz ultra-wideband low-noise amplifier for the receive front end of a UWB radio in IHP SG13G2.
It is delivered as one hard IP block with a trimmed bias.
The input is an inductively degenerated npn13G2 stage whose input capacitance is the last resonator of a third-order Chebyshev bandpass ladder, so the match is wideband while the device stays noise-matched.
A cascoded Darlington stage with a shunt-peaked resistive load follows and drives the mixer (100 ohm in parallel with 150 fF).
An op-amp servo holds a replica of the input device at a reference current that a 4-bit DAC scales, and the input device mirrors the replica.

This release is the whole amplifier and its bias loop at transistor level, with the core drawn: rf_core, bias_opamp and trim_dac are laid out in Magic, clean in the kit's DRC and in LVS, and every row is judged on their extracted netlists. The input ladder and the coils stay as models off the core. There is no Verilog-A model yet.

## Block diagram

```
           input_ladder                     rf_core (drawn)                               off-core coils
rf_in --C1--L1--+--Cdc--Lb--+-- b1 [Q1 x4, Cbe] -- cascode -- R1 -- lpk1 -- Lpk1 -- vcc1
                |           |         |                        |
             L2 || C2      R_B        e1 -- Le -- gnd          Cc -- Q2 -> Q3 (degenerated) -- cascode -- R_L -- lpk -- Lpk -- vcc
                |           |                                                                        |
               gnd        bias                                                                     Cout -- rf_out
                            |
   iref -> trim_dac --I_set--> x: replica Qr (Q1 / 10, 10 R_B with bypass, 10 R_Le) -------------- bias_opamp (+)
          (drawn)  trim[3:0]    R_X from x to vref; vref = cascode base - Vbe (npn follower Qf) -- bias_opamp (-)
                                bias_opamp (drawn) out ------------------------------------------ bias
```

The cascode base cb sets both Q1's Vce (cb less the cascode's Vbe) and the replica's (vref, cb less Qf's Vbe), so the two stay equal over supply and temperature.
Lpk1 (2 nH) resonates with the stage-1 collector near 9 GHz and lifts stage 1's gain at the top of the band, where its transconductance falls.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | 50 ohm RF input, DC-blocked by C1 |
| rf_out | output | to the mixer input (100 ohm in parallel with 150 fF), DC-blocked by Cout |
| vcc | supply | 2.375 to 2.625 V |
| vcc1 | supply | supply end of the stage-1 load R1 through its peaking coil Lpk1; tie to vcc. The trim reads Q1's current as the current into this pin |
| gnd | ground | |
| iref | input | 50 uA reference current, sunk into an NMOS diode |
| trim3 .. trim0 | input | static DAC code at 0 or vcc, trim3 is the MSB, nominal code 6 |

The DAC sets I_set = iref * 7 * (32 + code) / 38, so one LSB is 2.6% of the nominal current and the codes span -16% to +24%.
To trim a part, read the current into vcc1 at 27 C and 2.5 V with code 6 and apply the code nearest to 38 * 3.5 mA / reading - 32.

## Results

The extracted figures come from `signoff run signoff/asalna.toml` in the work tree on 2026-12-24 at 01:01 UTC (commit 978a026), with rf_core, bias_opamp and trim_dac extracted (capacitance only). `.ci/run` in a fresh clone of commit 0bfe43f on 2026-12-24 at 01:50 UTC gave the same figures to the last digit. The schematic figures come from `signoff sim signoff/asalna.toml BENCH --corner CORNER --schematic` on the same circuit, run bench by bench on 2026-12-24 at 01:10 UTC.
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
| Model gain against transistors | within 1 dB | | | | not built, pending |
| IIP3 (stretch, model) | at least -12 dBm | | | | not built |
| Gain flatness (stretch, model) | within 1.5 dB | | | | not built |

Every binding row is met on the extracted core. We aim for more margin on the schematic than the specification asks (noise figure 4.5 dB, mu 1.1, trimmed current 3%), and two of those aims are missed after extraction or mismatch: the noise figure at ss_hot (4.66 dB) and the trimmed current at ff_hot (3.54% in one sample). mu holds 1.104.
The design notes say why, and what was tried.
The open rows are in `signoff/pending`, which CI prints.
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

Two faults are planted by signoff in a copy of the project, as patches in `tests/faults/`: the ladder's shunt capacitor at a tenth of its area, which row s11_max catches (S11 near -2.7 dB), and one unit of the DAC array typed into the wrong bit in the layout script, which LVS catches.

## Getting started

The project needs the machine's EDA image: ngspice 45, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`), the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`.
`signoff` is the project's sign-off, and only a run whose last line is SIGNOFF PASS is signed off. This release ends SIGNOFF OPEN for asalna, since the model's row stands open, and SIGNOFF PASS for each drawn block.

```
make sim     # the whole amplifier on every bench at tt (CORNER=ss_hot for another corner)
make test    # the drawn blocks from their scripts, then the tests
```

`make sim` and `make test` set up a Python environment in `.venv` with numpy, scikit-rf and pytest. `make layout` draws the three blocks into `build/layout/`, `make signoff` runs the whole sign-off at every corner, and `.ci/run` does all of it from a fresh clone, with every configuration in `signoff/`.
Outside CI, `make crossings` runs the benches at the range crossings (results in `build/crossings.log`, recorded in `doc/crossings.rst`) and `make pictures` redraws `doc/plots/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block: asalna (top), input_ladder, coil, rf_core, bias_opamp, trim_dac |
| layout/ | one Magic script per drawn block, the PCell and EXTBlock helpers they call, and our own LU.b and wide-metal rule scripts |
| benches/ | ngspice testbenches: sparam, noise, tone, dc, loop, startup, their shared fixture, the drawn blocks' own benches (core_gain, opamp_gain, dac_ratio) and the crossing corners |
| asalna_meas/ | Python reduction of the benches' output (S-parameters, mu, noise figure, tone gain, bias guard) and the trim procedure |
| tests/ | pytest tests of asalna_meas and of the rule scripts, their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | the sign-off configurations (asalna, and one per drawn block), the locked limits and the list of open items |
| doc/ | design review, design notes, crossing runs and the layout pictures |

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
