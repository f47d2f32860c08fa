* rf_core: input HBT, Darlington gain stage and the bias replica

.subckt rf_core b1 e1 lpk1 vcc lpk rf_out bias x vref istack gnd

* ==== signal path ====

* input device
* Four Nx=10 instances, so the four Nx=1 replica devices are exactly 1/10 with their own mismatch draws.
xq1a ce1 b1 e1 gnd npn13G2 Nx=10
xq1b ce1 b1 e1 gnd npn13G2 Nx=10
xq1c ce1 b1 e1 gnd npn13G2 Nx=10
xq1d ce1 b1 e1 gnd npn13G2 Nx=10
* 0.29 pF, with Q1 and the base wiring about 0.58 pF, about 0.53 pF in series with Cdc
xcbe b1 e1 cap_cmim w=13.8u l=13.8u
* R_B, 10 kohm in two segments. Its drop of Q1's base current (about 23 mV at 27 C)
* degenerates Q1 against the replica, which brings the HBTs' part of their ratio's spread
* from 4.9% to 4.0% (one sigma). 15 kohm gave 3.3% but doubled the spread of the drift to
* ff_hot, where avalanche current moves the base currents that R_B turns into Vbe.
xrba bias rb1 gnd rppd w=0.5u l=9.6u
xrbb rb1 b1 gnd rppd w=0.5u l=9.6u

* stage-1 cascode and load
xqc1 c1 cb ce1 gnd npn13G2 Nx=10
* R1, 120 ohm, 0.43 V drop at 3.5 mA; 7 um wide for 4.4 mA at code 15 on its contacts
* Its 1.8 nH peaking coil (lpk1, off core) resonates with c1 near 10 GHz on the extracted core,
* so stage 1's gain holds at the top of the band for the noise figure. 2 nH peaked ff_cold by 3.5 dB.
xr1 lpk1 c1 gnd rppd w=7u l=3.0u

* cascode base, 2.0 V at 2.5 V
xrcbt vcc cb gnd rppd w=0.5u l=5.6u
xrcbb cb gnd gnd rppd w=0.5u l=23.6u
xccb cb gnd cap_cmim w=60u l=60u

* Darlington
* Stage 2 is a buffer whose gain (about -2.8 dB) is Q3's load over its emitter resistor.
* From c1 to rf_out it spans 0.72, 0.94, 1.04, 0.45 and 0.51 dB from 3.1 to 10.6 GHz at tt,
* ss_cold, ss_hot, ff_cold and ff_hot (stage_gain bench, extracted, 2026-12-24 20:48 UTC,
* commit 7f0f8fc), against 2.7 to 4.7 dB for stage 1, which shapes the response.
xcc c1 b2 cap_cmim w=26u l=26u
xrs2 istack b2 gnd rppd w=0.5u l=9.6u
* Q2 at 1.2 mA, so its emitter drives Q3's input capacitance with little distortion
xq2 c2 b2 e2 gnd npn13G2 Nx=4
* 300 ohm holds Q2's Vce at 1.44 V at ff_hot and 2.625 V; the bypass keeps Q2 a follower at RF
xrc2 vcc c2 gnd rppd w=2u l=2.04u
xcc2 c2 gnd cap_cmim w=20u l=20u
* bleeder, 880 ohm, 3 um wide for 1.33 mA at ff_cold
xrbl e2 gnd gnd rppd w=3u l=10.04u
* Q3 at 3.8 mA in 12 emitters, about 0.31 mA each
xq3a ce3 e2 e3 gnd npn13G2 Nx=3
xq3b ce3 e2 e3 gnd npn13G2 Nx=3
xq3c ce3 e2 e3 gnd npn13G2 Nx=3
xq3d ce3 e2 e3 gnd npn13G2 Nx=3
* 50 ohm unbypassed sets the gain; the 10 ohm below it is bypassed above about 4 GHz
* and lifts the top of the band by about 1.4 dB.
xre3a e3 e3b gnd rppd w=8u l=1.27u
xre3b e3b gnd gnd rppd w=32u l=1u
xce3 e3b gnd cap_cmim w=50u l=50u
* Nx=5 keeps the collector capacitance at c3 low for mu near 30 GHz.
xqc3 c3 cb ce3 gnd npn13G2 Nx=5
* R_L, 119 ohm, 0.39 V drop; more lowers mu at 30 GHz. 7 um wide for 3.9 mA on its contacts.
xrl lpk c3 gnd rppd w=7u l=2.97u
* Cout is 1.35 pF. Its bottom plate's substrate capacitance sits on rf_out, and a
* 50 um plate held mu at 30 GHz to 1.089 after extraction.
xcout c3 rf_out cap_cmim w=30u l=30u

* Darlington bias stack
* Q2 and Q3 copies at 100 uA from istack. Q2 and Q3 run about three times denser, and the
* stack's resistor also sets Q3 at 3.8 mA, the current that the intercept at ff_hot needs.
xq2s istack istack s3 gnd npn13G2 Nx=1
xq3s s3 s3 s4 gnd npn13G2 Nx=1
xre3s s4 gnd gnd rppd w=0.5u l=5.8u

* ==== replica and references ====

* replica, 1/10 of Q1
* Each device has its own emitter resistor, so extraction keeps the four apart
* and each takes its own mismatch draw. In parallel they make 10 x the DC resistance of Le.
xqra x rbase rea gnd npn13G2 Nx=1
xqrb x rbase reb gnd npn13G2 Nx=1
xqrc x rbase rec gnd npn13G2 Nx=1
xqrd x rbase red gnd npn13G2 Nx=1
xrrea rea gnd gnd rppd w=5u l=0.5u
xrreb reb gnd gnd rppd w=5u l=0.5u
xrrec rec gnd gnd rppd w=5u l=0.5u
xrred red gnd gnd rppd w=5u l=0.5u

* base feed, 10 x R_B with bypass
* Same width as R_B, and lengths that keep 10:1 with the heads (9.973 to 10.021 over the corners).
xrrba bias rrb1 gnd rppd w=0.5u l=65.56u
xrrbb rrb1 rrb2 gnd rppd w=0.5u l=65.56u
xrrbc rrb2 rbase gnd rppd w=0.5u l=65.56u
* The bypass keeps the replica's base pole out of the loop. The replica's input resistance
* divides the resistive path and the bypass the fast one, and 1 pF across 150 kohm left a
* doublet near 1 MHz that slowed start-up to 1.18 us at ss_hot. 0.15 pF across 100 kohm
* gives 0.40 us and 73.5 deg at ff_cold (schematic).
xcrb bias rbase cap_cmim w=10u l=10u

* replica load, gain near 20 dB
xrx x vref gnd rppd w=2u l=6.35u

* vref follower
* vref sits one Vbe below the cascode base, so the replica's Vce follows Q1's over supply and temperature.
* Nx=2 runs it at the cascode's current density (about 0.34 mA an emitter), so the replica's
* Vcb stays within 6 mV of Q1's at ff_hot. At Nx=1 it was 34 mV lower, and Q1's avalanche
* current, larger than the replica's, moved Q1 1.5% up on its replica from the reading to ff_hot.
* The 1.7 kohm sink takes about 0.67 mA, so the follower still conducts at ss_cold while all of
* I_set at code 15 (0.43 mA) flows through R_X into vref at start-up. 2.4 kohm did not.
* Its collector resistor keeps its Vce under 1.3 V at ff_cold. Both resistors are 2 um wide
* for the 0.82 mA that the follower takes at ff_hot and code 15.
xrcf vcc cf gnd rppd w=2u l=3.065u
xqf cf cb vref gnd npn13G2 Nx=2
xrvs vref gnd gnd rppd w=2u l=13.035u

.ends rf_core
