# asalna: 3.1 to 10.6 GHz UWB low-noise amplifier, IHP SG13G2

asalna is a low-noise amplifier for the receive front end of an ultra-wideband radio.
It takes a 50 ohm antenna signal from 3.1 to 10.6 GHz and drives a mixer input of 100 ohm in parallel with 150 fF.
It is delivered as one hard IP block with a trimmed bias, a Verilog-A model and Touchstone files.

The input device is an inductively degenerated npn13G2 whose input capacitance is the last resonator of a third-order Chebyshev bandpass ladder, so the match is wideband while the device stays near its noise match.
A cascoded Darlington stage with a shunt-peaked load follows. Its gain is set by Q3's load over its emitter resistor, so it is flat across the band.
An op-amp servo holds a replica of the input device at a current that a 4-bit DAC scales from the reference, and the input device mirrors the replica.

## Block diagram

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

The input ladder (C1, L1, L2, C2, Cdc, Lb) and the coils Le, Lpk and Lpk1 are placed outside the drawn core.
They are simulated here as the kit's MIM capacitors and as coil models with series resistance.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf_in | input | 50 ohm RF input, DC-blocked by C1 |
| rf_out | output | to the mixer input (100 ohm in parallel with 150 fF), DC-blocked by Cout |
| vcc | supply | 2.375 to 2.625 V |
| vcc1 | supply | supply end of the stage-1 load R1 through Lpk1. Tie it to vcc in use. The trim reads Q1's current as the current into this pin |
| gnd | ground | |
| iref | input | 50 uA reference current, sunk into an NMOS diode. It must be present whenever vcc is applied |
| trim3 .. trim0 | input | static DAC code at 0 or vcc, trim3 is the MSB, nominal code 6 |

## Operating conditions

| Condition | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply vcc (and vcc1) | 2.375 | 2.5 | 2.625 | V |
| Temperature | -20 | 27 | 85 | C |
| Reference current iref | | 50 | | uA |
| Source impedance | | 50 | | ohm |
| Load | | 100 ohm in parallel with 150 fF | | |
| Supply ramp, 0 V to vcc (iref with it, and present whenever vcc is) | 1 | | | us |

iref must be present whenever vcc is applied. With iref absent and vcc at 2.625 V the Darlington's bias stack carries no current, Q2 is cut off and its collector-emitter voltage exceeds 1.5 V (1.81 to 1.96 V over typical, slow and fast devices at -20, 27 and 85 C, in scratch 6 us transients of the schematic on 2026-12-25, whose DC state capacitance-only extraction does not change). The block is turned off by removing vcc and iref together.

A supply that rises in 1 us or more keeps every HBT's Vce under 1.5 V at ff_hot and ss_cold and every code; a 300 ns ramp holds the replica at 1.58 V for 84 ns at ff_hot, a 10 ns ramp seven HBTs above 1.5 V for up to 180 ns (`doc/ratings.rst`).

## Absolute maximum ratings

From `make ratings` on the extracted core (work tree on the circuit and layout of commit 4762d8a, 2026-12-25 06:39 to 06:52 UTC), judged against the npn13G2's breakdown voltages in the kit's process specification (BVCEO 1.4 to 1.6 V, BVCBO 3.8 V or more, BVEBO 1.0 V or more). `doc/ratings.rst` gives every case.

| Parameter | Rating | What the runs show |
|---|---|---|
| Supply vcc and vcc1 | 2.7 V | After a 1 us ramp every HBT stays under 1.5 V at 2.7 V (1.42 V, Q2, ff_hot); at 2.8 V Q2 sits at 1.50 to 1.52 V at ff_hot. |
| Input power at rf_in in gain mode, 50 ohm source, 6.5 GHz | -10 dBm | Reverse base-emitter voltage at most 0.93 V (Q2, ff_hot), under BVEBO; Vce up to 2.22 V for at most 6.8 ns, under BVCBO; Q1 back within 1% in 103 ns. At 0 dBm Q2's reverse Vbe reaches 1.47 V. No HBT passes 1.5 V up to -30 dBm. |
| Temperature | -20 to 85 C | The specification's range; nothing was run outside it. |

## Electrical characteristics

Each row is judged on the extracted core at the five corners of the specification: tt (2.5 V, 27 C), ss_cold and ss_hot (2.375 V, -20 and 85 C, slow devices, passives and HBTs), ff_cold and ff_hot (2.625 V, -20 and 85 C, fast devices, passives and HBTs).
The benches run with trim code 6, except the trim rows, which pick each part's code as described below.

<!-- table: written by doc/datasheet_table.py -->
Figures from signoff run signoff/asalna.toml in the CI run of commit c30f23c in a clean clone, 2026-12-25 07:09 to 07:22 UTC, read from its spec/values.csv.
Min and max are over the five corners and, for the trim rows, over their 20 mismatch samples at each corner.
Typical is tt, or the median of its samples for the trim rows.

| Parameter | Min | Typical | Max | Unit | Limit | Status |
|---|---|---|---|---|---|---|
| S21, 3.1 to 10.6 GHz, least in band | 15.24 | 17.06 | 18.57 | dB | at least 12 | met |
| S11, 3.1 to 10.6 GHz, highest in band | -14.38 | -12.96 | -11.47 | dB | at most -7 | met |
| Noise figure, 3.1 to 10.6 GHz, highest in band | 2.46 | 3.18 | 4.63 | dB | at most 5 | met |
| Stability factor mu, 0.5 to 30 GHz, least | 1.087 | 1.097 | 1.110 |  | at least 1 | met |
| S21 group delay variation, 3.1 to 10.6 GHz | 98.8 | 108.9 | 121.9 | ps | at most 100 | missed (stretch) |
| Transducer gain, -40 dBm at 6.5 GHz, transient | 15.50 | 17.21 | 18.58 | dB | at least 12 | met |
| Supply current, 2.5 V, 27 C |  | 9.82 |  | mA | at most 10 | met |
| Highest HBT Vce, 2.625 V | 1.19 | 1.25 | 1.33 | V | at most 1.5 | met |
| Q1 current error before trim (code 6) | 0.01 | 1.85 | 10.25 | % | none | printed |
| Q1 current error after trim | 0.01 | 0.76 | 2.16 | % | at most 4 | met |
| Bias loop phase margin, codes 0, 6, 15 | 70.2 | 83.7 | 90.8 | deg | at least 55 | met |
| Start-up, Q1 current within 1% | 0.14 | 0.19 | 0.40 | us | at most 2 | met |
| Model gain error against transistors, 6.5 GHz | 0.005 | 0.034 | 0.034 | dB | at most 1 | met |
| Input IP3, 6.5 GHz, model | -11.6 | -10.7 | -9.8 | dBm | at least -12 | met |
| Gain flatness, 3.1 to 10.6 GHz, model | 2.12 | 2.12 | 2.78 | dB | at most 1.5 | missed (stretch) |
<!-- end of table -->

The stretch row for IIP3 is met at every corner. The intercept is set by Q3 at 3.8 mA, and it is lowest at ff_hot, where the gain is highest.
The stretch row for gain flatness is missed at every corner (2.12 dB at tt, 2.78 dB at ff_hot) and gates nothing.
The second stage spans 0.45 to 1.04 dB across the band over the corners (1.04 dB at ss_hot; stage_gain bench, 2026-12-24 20:48 UTC, commit 7f0f8fc), and most of the rest is the first stage's gain at the top of the band, which the peaking coil Lpk1 holds up and which moves with the corner: S21 dips near 7.5 GHz at the slow corners and peaks near 10 GHz at the fast ones (see the S21 curve).
The group delay varies by 98.8 to 121.9 ps across the band over the corners, against the 100 ps that we aim for.

The input 1 dB compression point at 6.5 GHz is not a row of the sign-off.
It comes from `make linearity` on the extracted transistors, which steps a single tone up from -60 dBm available and finds the level where the transducer gain is 1 dB below its small-signal value.
It is -22.8 dBm at tt and -21.6 dBm at ss_hot (commit 9627434, finished on 2026-12-24 at 10:30 UTC), and the same target's two-tone sweep gives the transistors an IIP3 of -11.2 dBm at tt and -10.5 dBm at ss_hot.

## Curves

![S21](plots/s21.png)

![S11](plots/s11.png)

![S22](plots/s22.png)

![Group delay](plots/group_delay.png)

![Noise figure](plots/nf.png)

![Stability factor mu](plots/mu.png)

![Q1 current error before and after trim](plots/trim.png)

![Start-up](plots/startup.png)

![Two-tone sweep of the model](plots/twotone.png)

## Trim

The DAC sets I_set = iref x 7 x (32 + code) / 38, and Q1's current follows as 3.5 mA x (32 + code) / 38.
One LSB is 2.6% of the nominal current, and the codes span -16% to +24% of I_set about code 6.
The trim therefore corrects a reading at code 6 from 19.15% below the target (38/47 of it, taken to code 15) to 18.75% above it (38/32, taken to code 0); a part whose reading lies outside that range keeps an error beyond half a step.

| Code | 0 | 2 | 4 | 6 | 8 | 10 | 12 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|
| Q1 current at target process (mA) | 2.947 | 3.132 | 3.316 | 3.500 | 3.684 | 3.868 | 4.053 | 4.237 | 4.329 |

Each part is trimmed once, at 27 C and 2.5 V.
Set code 6, read the current into vcc1, and apply the code nearest to 38 x 3.5 mA / reading - 32, limited to 0 to 15.
For example, a reading of 3.62 mA gives 38 x 3.5 / 3.62 - 32 = 4.74, so the part takes code 5.
The code is held on the trim pins by the register bank from then on.

Over 240 mismatch samples at ff_hot, where the drift from the reading is largest, every part trimmed this way ends within 3.44% of the target with a reference of 49.2 uA at the pin, and within 3.10% with 50 uA into the pin, and no reading lies outside the correctable range (`make trim_samples`, 2026-12-25 07:24 to 07:34 UTC, commit c30f23c).

## Layout

| Block | Size | Matching |
|---|---|---|
| rf_core | 57,431 um2 | Q1's four devices and the replica's four interleaved in one row about its centre, with dummies, fed at the centre |
| bias_opamp | 94.8 x 62.0 um | input pair and load mirror as common-centroid rows with dummies |
| trim_dac | 82.3 x 127.5 um | 60 PMOS units in one common-centroid array in a ring of dummies |

Each block is clean in the kit's DRC and matches its schematic in LVS.

![rf_core layout](plots/rf_core_layout.png)

## Verilog-A model

`va/asalna_lna.va` is a unilateral two-port between rf_in, rf_out and gnd, and one `.model` card describes each corner with trim code 6.
It holds the input admittance, the forward transfer and the output admittance as rational functions, a cubic term ahead of the forward transfer, and correlated input-referred noise.
The reverse transfer is left out, because the extracted amplifier's is more than 30 dB below its forward transfer.
`make model` compiles it with OpenVAF into `build/asalna_lna.osdi`, and `make touchstone` writes the cards into `build/model/asalna_lna_CORNER.model`.

```
.include asalna_lna_tt.model
nlna rf_in rf_out 0 lna
.control
pre_osdi build/asalna_lna.osdi
.endc
```

The card is fitted to the extracted amplifier's Y-parameters from 0.5 to 30 GHz and its noise at source resistances of 25, 50 and 100 ohm.
The third-order term is fitted to the transistors' third-order product of two tones at -50 and -45 dBm about 6.5 GHz, and above compression the model saturates as a tanh with that term.
The model's IIP3 therefore follows the transistors'. In a two-tone test at tt its gain is up to 0.17 dB below theirs at -45 and -40 dBm a tone, equal at -35 dBm and 0.5 dB above at -30 dBm (`doc/model.rst`).
The model has no supply or bias pins and does not show start-up, trim or supply sensitivity.
`doc/model.rst` gives the equations and the fit.

## Touchstone files

`make touchstone` writes `build/touchstone/asalna_CORNER.s2p` at each corner from the extracted core, for the bare amplifier with trim code 6 and without the mixer's 150 fF.
Both ports are renormalised to 50 ohm.
