Design notes
============

Each entry is a failure met while designing, with its cause and the fix.
The first two sections come from the first transistor-level cut, where the figures are from scratch decks at tt unless a corner is named. The current figures are in the README.

Signal path
-----------

Second stage gain fell with frequency
   With Q3's emitter grounded, S21 ran from 36 dB at 3.1 GHz down to 20 dB at 10.6 GHz.
   Stage 1's transconductance falls as 1/f, and nothing in stage 2 rose to meet it.
   Q3 now has 76 ohm of emitter degeneration bypassed by 0.6 pF, so the second stage's gain rises above about 3.5 GHz.
   S21 is now 17.0 to 18.9 dB across the band.

Too little real part at the base
   With the planned ladder and Le of 0.19 nH, S11 reached -6.4 dB near 4 GHz.
   The real part seen at the base was only 33 ohm, because Q1's base-collector capacitance, Lb's end capacitance and the base wiring shunt the base.
   Le went to 0.32 nH and the ladder was retuned by an optimizer over 2.9 to 11 GHz (C1 0.96 pF, L1 1.02 nH, L2 1.75 nH, C2 0.42 pF, Lb 1.3 nH).
   The replica's emitter resistor followed Le to 10 ohm.

Noise at the top of the band
   The first cut reached 4.6 dB at 10.5 GHz, where R1 and Q2 dominated behind a stage 1 whose input capacitance was larger than needed.
   Cbe was made smaller (0.29 pF), which raises the effective fT, the ladder was retuned around it, and R1 was kept at 121 ohm.
   The worst point at tt is now 3.8 dB. At ss_hot the same point is above 5 dB, which the corner step must fix (see signoff/pending).

Q2 and Q3 near saturation
   Adding Q3's degeneration lifted Q2's emitter by 0.27 V, and with the planned 1.2 kohm Q2 ran close to saturation.
   Q2's collector resistor is 560 ohm and the cascode base sits at 2.0 V. Q2 is then the HBT with the highest Vce, 1.40 V at ff_hot and 2.625 V.

rppd values
   An rppd resistor is not 260 ohm per square. The head and contact terms add about 115 ohm at w = 0.5 um.
   Every resistor was sized from its simulated value rather than from its squares.

Bias loop
---------

DAC gain error
   Every code came out 1.4% high because the NMOS and PMOS outputs sat at drain voltages far from their diodes', and channel-length modulation added current.
   The NMOS reference mirror is now 4u/4u, which brings the error to -0.13%.

Slow start-up with long PMOS units
   Lengthening the PMOS units to 4 um put about 9 pF of gate capacitance on pgate, and start-up took 0.94 us.
   The units went back to 10u/2u, and start-up takes 0.16 us.

Gain margin at ss_cold
   With the op-amp's output device at 16u/2u (0.23 mS), its Miller output impedance turned inductive and rang with the bias node near 35 MHz, leaving 8 to 9 dB of gain margin.
   Lowering the nulling resistor made it worse. The output device and its mirror are now eight times wider at the same current (0.52 mS), which gives 17 dB.

Loop too slow
   The first Miller capacitor of 5 pF gave a crossover of 1.8 MHz, below the 2 MHz floor, because the replica adds about 18 dB of gain inside the loop.
   2 pF gives about 5 MHz.

Latched loop in mismatch samples
   Two of twenty mismatch samples at tt settled with Q1 at 17.8 mA, the replica saturated and both x and vref near ground.
   The vref follower can only sink, so a saturated replica drags vref down with x through R_X, and only ifol * R_X (24 mV with three units) is left between the op-amp's inputs. An op-amp offset of that size then holds the loop in that state.
   The follower's bias is now ten DAC units (92 uA), which leaves 79 mV, and all twenty samples settle. The latched sample showed an op-amp offset of -36 mV, which R_X turns into a 12% current error that the trim has to absorb, so the op-amp's offset is a work item for the mismatch step.

Corners and mismatch
--------------------

The figures in this section come from ``signoff sim signoff/asalna.toml BENCH --corner CORNER`` on the schematics while each change was made, and the current figures are in the README.

Trim missed at ff_hot
   The first cut trimmed Q1 to within 9.8% at ff_hot, with every sample above 4%.
   Q1's Vce followed vcc through the cascode-base divider (1.15 V at tt) while the replica's collector sat at vref (0.89 V), so base-current drops, the Early effect and self-heating moved differently from the 27 C, 2.5 V reading to the corner.
   vref now comes from an npn13G2 emitter follower on the cascode base, so the replica's Vce equals Q1's (1.148 V against 1.137 V at tt) at every supply and temperature.
   The PMOS-buffered divider and the DAC's follower output are gone.
   The worst trimmed error at ff_hot fell to 3.18% over 20 samples, and every other corner was within 2.9%.

Op-amp offset in the trim
   One ff_hot sample still ended at 3.94%. Its reading was 16.7% low and the op-amp's offset was 30.7 mV, which is a 10% offset in the replica current through R_X.
   A proportional trim removes only the part of an additive error that the code does not scale, so the sample overshot by 2%.
   The offset came from the NMOS load mirror, whose threshold mismatch reaches the input multiplied by its transconductance over the degenerated pair's 16 uS.
   The mirror halves are now 4u/8u instead of 4u/1u. The same sample's offset fell to 10 mV with 4 um and further with 8 um, the worst ff_hot error to 2.67% on the schematic, and the op-amp's open-loop gain rose from 31 to 49 dB.
   With the op-amp and DAC extracted, the worst ff_hot sample is at 3.13%, and with the whole core extracted at 3.54% (sample 19), above the 3% we aim for and below the specification's 4%. The samples draw differently once the netlist changes, so the worst sample moves between runs.
   The rest is a supply drift on the nominal ff part: from 2.5 to 2.625 V at 85 C, Q1 gains 0.75% on its replica although both have the same Vce (1.316 V against 1.296 V).
   Both dissipate about 115 uW per emitter, but the kit's model scales an npn13G2's thermal resistance as Nx to the power -0.9, so at equal power per emitter an Nx=10 device heats 1.26 times as much as an Nx=1 replica (about 1.6 K against 1.3 K here). Q1 therefore gains on its replica as its Vce and power rise with vcc.
   A cascode base that does not follow vcc would remove it. That was not tried in this step.

Trim budget
   The trim error is the sum of four terms.
   Half a DAC step is 1/(2 (32 + code)), 1.32% at code 6 and 1.56% at code 0, which the trim picks when Q1 reads 16% or more high.
   The drift from the reading (27 C, 2.5 V) to the corner is 0.36% at ss_cold, 0.52% at ss_hot, 0.57% at ff_cold and 1.16% at ff_hot on nominal devices (trim bench with no mismatch, op-amp and DAC extracted).
   An additive error e in the replica current, as a share of it, leaves e (1/(1 - e) - r) after a trim that scales the current by r. The op-amp's offset over R_X is the main one. Over the 20 tt samples with the extracted op-amp its offset was 0.5 mV mean, 3.1 mV sigma and 6.4 mV at worst, so e is at most 2% and the residual at most about 0.5%.
   The rest comes from mismatch in the drift itself. The sum stays under the specification's 4% at every corner and sample, with the worst at ff_hot.

Noise figure at ss_hot
   The first cut reached 5.51 dB at 10.6 GHz at ss_hot. The per-device noise at that point put stage 2, R1 and the cascode at a third of the output noise, because stage 1's gain falls as 1/f while its load stays resistive.
   We tried three things, each at ss_hot with the sparam and noise benches.
   A peaking coil in series with R1, off core at the new pin lpk1: 1 nH gave 4.93 dB, 2 nH 4.40 dB and 3 nH 4.20 dB, but 3 nH peaked S21 at 31 dB near 8 GHz.
   With 2 nH, Q3's emitter bypass halved to 0.3 pF keeps the gain within 1.8 dB across the band (16.9 to 19.2 dB at ss_hot) at 4.45 dB.
   A smaller cascode Qc1 (Nx=5) was worse, 4.65 dB, and was put back to Nx=10.
   With the output changes below the worst noise figure on the schematic is 4.49 dB at ss_hot, 10.6 GHz. Q1's collector shot noise (27% of the output noise there) and the ladder's coils (11%) are now the largest parts after the source.

mu near 30 GHz
   mu was 1.058 at 30 GHz at ss_cold, where S21 is -40 dB and mu is 1/|S22|. The mixer's 150 fF, Qc3's collector and the wiring at c3 make the output almost purely reactive there.
   Lpk went from 0.5 to 0.3 nH (mu 1.086), Qc3 from Nx=10 to Nx=5 (1.094) and R_L from 121 to 100 ohm (1.111, ss_hot).
   The lower R_L costs about 0.7 dB of gain, and the gain at ss_hot is still 16.5 dB or more.

After extraction
   With the drawn core the worst S21 fell from 16.4 to 14.9 dB and the noise figure rose from 4.33 to 4.66 dB, both at ss_hot, 10.6 GHz, and mu fell from 1.134 to 1.089 at 30 GHz.
   The S21 loss sat on b2, e2 and c1, and a first layout gave only 12.7 dB. Cc now sits on Q2's base, Q2 is flipped toward it, and the Darlington's nets run as straps and narrow stubs, which gave 14.9 dB.
   mu was held by rf_out, which carries Cout's bottom plate, about 24 fF to substrate with a 50 um plate. Cout is now 30 um (1.35 pF). mu rose to 1.104 at ss_hot, and the lowest S21 moved from 14.88 to 15.01 dB at ss_hot and from 17.45 to 17.19 dB at tt.
   For the noise figure we tried a different Lpk1 on the extracted core at ss_hot: 1.6 nH gave 4.86 dB, 1.8 nH 4.74 dB and 2.3 nH 4.61 dB with S21 down to 14.1 dB, so 2 nH stays.
   We also tried Cbe 0.5 um smaller, to give back the 14.5 fF that the layout adds between b1 and e1, but the script's straps to the smaller plate no longer met it, and that attempt was dropped.
   The remaining 0.33 dB comes from b1, e1 and ce1, where about 12 fF sits inside the npn13G2 cells themselves and the rest on the buses along the 120 um matched row. The noise figure stays 0.34 dB inside the specification's 5 dB and above the 4.5 dB we aim for.

Stale measures in the loop bench
   The loop and startup benches loop over codes. A measure that failed at one code kept the previous code's value, so a broken code could pass unseen.
   Each code now starts with ``destroy all``, so a failed measure leaves its vector undefined and the run stops with an error.

Q1's current after extraction
   Every bench probed Q1 as the sum of its four device currents, and extraction renames devices.
   Q1's current is now the mean of the vcc1 pin's current (Q1's collector current less the cascode's base current) and the emitter coil's current (plus Q1's base current), which agree with Q1's own current to about 1/beta squared.
   In a scratch copy of the tt noise deck with the probe sum added, the mean was 3.509954 mA against 3.510111 mA from the probes, 45 ppm apart.
   The trim still reads the vcc1 pin alone, as a user would.

Mismatch of the DAC's mirrors
   The DAC's reference mirrors were written with m=, which gives every copy the same mismatch draw. Each unit is now its own instance.

Model and its fit
-----------------

The figures in this section come from scratch runs of the model bench on the extracted core at tt and ss_hot, and from ``signoff sim signoff/asalna.toml model --corner tt``.

The cubic term read a compression it could not describe
   The first fit took a3 from the tone at -40 and -25 dBm. At -25 dBm the transistors compress by 3.7 dB, far beyond what a cubic gives, and the model's IIP3 read -20.5 dBm.
   A second run of the tone at -30 and -35 dBm gave 1.17 and 0.19 dB of compression, so the compression grows faster than a cubic above -35 dBm.
   The large tone became -35 dBm, and the model's IIP3 at tt read -20.0 dBm.

The model's intercept 2 dB above the transistors'
   ``make linearity`` at tt gave the transistors an IIP3 of -21.92 dBm against the model's -19.89 dBm in the CI run of d9f9998. Their compression agreed (the two-tone gain at -40 dBm was 18.08 dB on the transistors and 18.06 dB on the model), but the transistors' third-order product stood about 4 dB higher at -55 to -45 dBm.
   A memoryless cubic ties the product to the compression, and the transistors break that tie. The likely cause, not separated here, is second-order mixing through the bias network at the 50 MHz beat.
   a3 now comes from the transistors' third-order product in a two-tone run at -50 and -45 dBm, so the model's IIP3 follows the transistors'. Its two-tone gain is now up to 0.17 dB below theirs at -45 and -40 dBm a tone, equal at -35 dBm and 0.5 dB above at -30 dBm. With it the model's IIP3 at tt is -22.06 dBm (``signoff sim signoff/asalna.toml model --corner tt``, finished 2026-12-24 03:51 UTC), and the gain error at -40 dBm rose from 0.031 to 0.085 dB.

Too few small-signal levels at ss_hot
   The two-tone sweep started at -50 dBm, and at ss_hot the model's gain was 0.6 dB down at -40 dBm, so only two levels were left for the lines and the bench stopped.
   The sweep now starts at -70 dBm, and the lines go through the three highest levels within 0.2 dB of the lowest level's gain, where the product stands furthest above the simulator's floor. The two-tone deck runs at reltol=1e-6 for the same reason. At ss_hot the model's IIP3 is -23.9 dBm.

Output admittance fitted with negative conductance beyond the sweep
   At tt the fits of y22 that met the 0.2% tolerance with up to five complex pairs dipped to -1.3 to -4.7 mS between 70 and 300 GHz, outside the 30 GHz sweep. A port with negative conductance can oscillate in a user's deck.
   The fit now passes over any order whose port conductance dips below zero from DC to 300 GHz (a dip of up to 2% of the port's admittance is lifted by a shunt conductance), and the module has room for six complex pairs. At tt y22 takes a real pole and six pairs with 2e-6 rms error.

Noise figure off at the bottom of the band
   With a white voltage, a voltage rising as f squared and a white current, the model's noise figure at tt was 2.27 dB at 3.1 GHz against 2.93 dB for the transistors.
   The transistors' input-referred noise rises towards the bottom of the band, so a voltage falling as 1/f squared above 0.1 GHz was added. Fitting the correlation as a linear term then gave a negative white voltage, so rcor is now searched on a grid with every density kept non-negative. The model now gives 2.59, 2.38 and 3.16 dB at 3.1, 6.5 and 10.6 GHz against 2.93, 2.36 and 3.12 dB.

The load resistor counted in the noise
   The model bench's noise deck left port 2's 100 ohm noisy, so its noise was referred to the input as if it were the amplifier's. The model-code test found the model's noise 3 to 9% above its own equations, which showed it.
   The port resistor is now ``noisy=0`` in the transistors' and the model's decks, as in the noise bench.

A variable in a file name
   The start-up bench's ``wrdata startup_code$code_value.txt`` stopped every run, because ngspice read ``code_value.txt`` as the variable's name. The name is now written ``startup_code{$code_value}.txt``.

Gain slope and Q3's bypass
   The model's flatness is 6.7 dB at tt, and the transistors' fitted response gives the same.
   With Ce3 at a tenth of its area (the planted fault) the model's gain at 6.5 GHz falls from 18.25 to 15.59 dB and its flatness from 6.74 to 2.40 dB at tt (``signoff sim`` in a patched copy, 03:44 UTC), while S21 at ss_hot drops to 10.4 dB, below the 12 dB limit.
   We then tried smaller bypasses on the schematic (``signoff sim signoff/asalna.toml sparam --corner tt,ss_hot,ff_cold --schematic`` in a scratch copy, 2026-12-24 03:53 UTC), reading S21's spread from 3.1 to 10.6 GHz with the mixer's 150 fF:

   ==========  ===============  ===============  ===============  ===========================
   Ce3 side    tt spread (dB)   ss_hot (dB)      ff_cold (dB)     least S21, ss_hot (dB)
   ==========  ===============  ===============  ===============  ===========================
   14 um       9.87             5.15             7.47             16.43
   10 um       5.95             2.47             5.31             14.63
   7 um        4.59             1.71             4.65             13.95
   ==========  ===============  ===============  ===============  ===========================

   The schematic peaks more than the extracted core (9.87 against 6.74 dB at tt), since extraction loads the peaking nodes. Even at a quarter of the bypass the spread stays above 4 dB at tt and ff_cold, because stage 1's peaking coil Lpk1 lifts the top of the band too, while the least S21 at ss_hot falls towards the 12 dB limit once extraction takes its 1.4 dB. Meeting 1.5 dB would need the gain shaping of both stages designed again for it, which is a larger change than this release makes, so Ce3 stays at 14 um and the stretch row stays missed.

Stage balance
-------------

The figures in this section come from scratch decks on the schematic at 2026-12-24 07:00 to 09:10 UTC, which run the whole amplifier with the sparam and noise benches through ``signoff sim ... --schematic`` and a quick two-tone of our own (6.4 and 6.6 GHz, -35 dBm a tone, 20 ns from the operating point, tones read over the last 10 ns).
The quick two-tone reads the intercept at one level, so it is a comparison between circuits and not the project's IIP3, which ``make linearity`` measures.

Q2 starved, and Q3 too large for its current
   The released stage 2 read -18.9 dBm on the quick two-tone at tt, and Q3's base (e2) read -19.3 dBm, so Q2 at 0.5 mA into Q3's 36 emitters set the intercept.
   Q2 now runs at 1.15 mA (Nx=4, 900 ohm bleeder) and Q3 at 3.2 mA in 12 emitters. e2 reads -3.8 dBm and c1 +1.9 dBm.
   The whole amplifier reads -14.7 dBm at tt and -13.8 dBm at ss_hot, now limited by Q3 itself (-13 dBm referred from its emitter).
   More of Q3's emitter resistor unbypassed (65 ohm, gain 16.5 dB) gave -13.4 dBm, and twice Q3's emitters (24), Q2 at 1.7 mA or a cascode Qc3 of Nx=10 each moved it by less than 0.7 dB.

Gain slope from two peaking stages
   Stage 2's 0.3 pF bypass and Lpk1's resonance with c1 both lifted the top of the band, so S21 on the schematic rose from 17.1 dB at 3.1 GHz to 27.0 dB at 10.6 GHz at tt.
   With Q3's emitter resistor mostly unbypassed, stage 2's gain from c1 to rf_out is flat within 0.5 dB, and the spread in band on the schematic is 1.78 dB at tt, 2.40 dB at ss_hot and 1.47 dB at ff_cold.
   What is left is stage 1: its current gain falls by about 4.6 dB from 3.1 to 9 GHz at tt, and Lpk1 makes up the top of the band, so S21 dips by 1.8 dB near 7.6 GHz.

Shunt feedback around the Darlington
   A resistor from c3 to b2 through a 1 pF DC block, with Q3's emitter resistor at 20 ohm, lowered c1's impedance as planned, but the Darlington's own gain into the mixer's 100 ohm is small, and so is the loop gain.
   With 500 ohm the least S21 at ss_hot fell from 20.6 to 13.8 dB and the noise figure rose from 4.22 to 4.62 dB, and with 250 ohm to 9.2 dB and 5.16 dB. Its transimpedance falls with frequency, so the spread grew to 3.4 dB at ss_hot.
   It was not taken.

A lower-Q stage-1 load
   Lpk1 of 1.0 to 1.5 nH in place of 2 nH, with and without a partial bypass on Q3, cost 1 to 5 dB at the top of the band and 0.3 to 0.6 dB of noise figure at ss_hot, and 1.2 nH took the spread at ss_hot to 4.5 dB.
   R1 of 100 ohm with Lpk1 at 1 nH took the noise figure at ss_hot to 4.99 dB. Lpk1 stays at 2 nH and R1 at 121 ohm.

Q2's Vce at ff_hot
   With 200 ohm on Q2's collector, Q2 reached 1.48 V at ff_hot and 2.625 V (dc bench, schematic), 20 mV under the specification's 1.5 V.
   300 ohm leaves Q2 at 1.44 V there and 1.04 V at ss_cold.

mu near 30 GHz
   R_L of 150 ohm gave 0.8 dB more gain but mu of 1.094 at ss_hot, and 200 ohm 1.073, below the 1.1 that we keep for the gain-step switches.
   R_L is 120 ohm with Lpk at 0.3 nH, which gives 1.116 at ss_hot.

Stage balance on the extracted core
-----------------------------------

The figures in this section come from ``signoff sim`` on the redrawn, extracted core (2026-12-24 08:20 to 09:00 UTC), with scratch copies of the extracted netlist where a resistor or capacitor was changed, from ``signoff run signoff/asalna.toml`` in the work tree at commit 3196b48 (08:31 to 08:50 UTC), and from ``make linearity`` on the same commit (twotone only, finished 09:00 UTC).

Lpk1's resonance moved into the band
   Extraction adds capacitance on c1, so Lpk1's resonance with c1 came down to about 10 GHz, and with 2 nH the spread in band was 3.65 dB at ff_hot and 3.47 dB at ff_cold against 2.0 to 2.1 dB at the slow corners.
   1.8 nH gives a worst spread of 2.78 dB (ss_hot), at 0.09 dB more noise figure at ss_hot. 1.9 nH gave 3.00 dB at ff_hot and 2.2 nH 4.89 dB.
   A larger bypassed part of Q3's emitter resistor (20 ohm under 1.6 to 2.4 pF, with 41 ohm unbypassed) took the worst spread to 2.5 dB, but cost 1.5 dB of intercept, so it was not taken.
   What is left is the corner spread of stage 1's current gain at the top of the band, which a fixed correction cannot follow (review finding 28).

The intercept at the fast corners
   With Q3 at 3.2 mA the model's IIP3 was -12.27, -11.33, -11.67, -13.07 and -13.11 dBm at tt, ss_cold, ss_hot, ff_cold and ff_hot, and ``make linearity`` gave the transistors -12.74 dBm at tt and -11.97 dBm at ss_hot.
   The fast corners have the most gain, so Q3's own intercept refers lowest to the input there.
   On the quick two-tone on the extracted netlist, more of Q3's emitter resistor unbypassed (57 ohm) with Q3 at 3.2 mA gained 0.2 dB at 1 dB less gain, while Q3's current alone gained about 0.75 dB for every 0.3 mA.
   The stack's resistor is now 5.8 um long in place of 5 um, which sets Q3 at 3.8 mA (schematic operating point at tt; Q2 at 1.20 mA) and lifts the intercept at ff_hot by 1.4 dB on the quick two-tone. The supply current at tt rises from 9.23 to 9.82 mA, above the 9.5 mA we aim for and under the specification's 10 mA.
   With it the model's IIP3 is -10.8, -9.8, -10.2, -11.6 and -11.8 dBm at tt, ss_cold, ss_hot, ff_cold and ff_hot (``signoff run`` in the work tree at commit 9627434, 09:03 to 09:17 UTC), so the stretch row is met at every corner.

Repairs to the kit's current limits
-----------------------------------

The figures in this section come from operating points of the extracted core at trim code 15 (10 us transients at each corner), from ``signoff sim`` runs on the work tree of the repair (2026-12-24, 16:32 to 16:48 UTC, commit de614e8) and from ``make wiring`` on the merged tree (17:00 to 17:10 UTC).

Resistors and straps over the kit's current density
   Sign-off checks neither current density nor breakdown, and several conductors of the released core ran over the kit's limits at code 15: the bleeder (one contact a head, 1.35 mA at ff_cold, 4.4 times the contact limit), R1 and R_L (11 contacts a head for 4.39 and 3.91 mA), the lpk and lpk1 straps (Metal3 1.0 and 1.6 um wide, 1.96 and 1.37 times), the vref follower's resistors (two Via1 cuts for 0.82 mA) and the bleeder's ground link (Metal1 0.5 um, 2.66 times).
   R1 and R_L are now 7 um wide with 20 contacts a head, the bleeder 3 um wide with 8, the follower's resistors 2 um wide, lpk and lpk1 run on TopMetal1, and the bleeder returns through a Via2 to Via4 stack.

The transistor cell's collector strip
   The npn13G2 cell's own collector strip is Metal1 0.44 um wide (0.44 mA). Qc1, Qc3 and Q2 were fed at one point of it, so it carried 1.7, 1.1 and 0.6 mA along its length.
   Each strip is now covered end to end by our own Metal1.

Drawing rules met on the way
   Our own Via1 area merged with the resistor generator's Via1 row into one dense array (rule V1.b1), so our vias keep 0.55 um away. A Metal1 notch beside R_L's head (M1.b) was closed by covering the head's Metal1 fully. crb's top plate starts at 76.2 um and not 76.39, which broke TopMetal1 spacing (TM1.b) until the lpk1 stack moved beside R1.

mu after the wider resistors
   mu at ss_hot first fell to 1.0856 because c3 grew from 12.2 to 18.1 fF. Taking Metal3 off the c3 plane, where it coupled to the ce3 riser, brought it back to 1.087. The rest of the loss (from 1.090) comes from the wider R_L and R1 and is not recovered.

The replica's return
   The first wiring of the four replica resistors came to about 3.9 ohm against ten times Q1's 0.18 ohm. Taller via pads, Metal4 on the bus, a larger tap and a 4 um TopMetal2 return bring it to about 1.84 ohm (estimated from the kit's sheet and via resistances).

Noise figure with every net's wiring
   With every net of the signal path and the bias network in ``make wiring``, the noise figure at ss_hot was 4.85 dB on the released core and 4.807 dB on the repaired one, over the 4.8 dB we hold with the wiring.
   Shorting one net's wiring at a time showed what each costs at ss_hot: e1 0.044 dB, b1 0.039, cb 0.034, ce1 0.029 and c1 0.006.
   Most of cb's resistance to Ccb was in the via stack from Metal1 to TopMetal1, and the left half of Qc1's base plate fed through a 0.5 um link under the ce1 riser. A stack twice as long and a Metal2 bridge under the riser give 4.790 dB.
   Metal3 over the ce1 bus cut its resistance from 1.91 to 1.47 ohm lumped but gave 4.814 dB, because its capacitance to the TopMetal1 emitter sheet costs more than the resistance saves, so it was not kept.

Current density on every conductor
----------------------------------

The figures in this section come from ``signoff sim signoff/asalna.toml density`` at ff_cold on the work tree (2026-12-24: ended 18:36 UTC at commit 8fe0590, then 19:20, 19:35, 20:16 and 20:32 UTC on the work tree between that commit and 7f0f8fc), at all five corners at commit 7f0f8fc (20:40 to 20:45 UTC), and from scratch runs of ``layout/wiring.py`` judged with the operating point of the first run.
The check is our own (``asalna_meas/density.py`` on the networks of ``layout/wiring.py``); sign-off checks no current density.

A line across a via stack counted as the stack's current
   The first check took half of all the current crossing a stack's edge as the current through its vias, so a TopMetal1 line that passes over c3's stack loaded its TopVia1 with 25.4 mA, and the worst ratio read 9.09.
   Each via level is now judged by the current that enters the stack on the metals below it. The worst then read 4.27 at ff_cold with 58 pieces over (commit 8fe0590).

Magic's reduced networks put currents on the wrong pieces
   Most of those 58 were not currents that any piece carries. Magic's network has nodes only at probes and terminals, and a resistor between two far nodes stands for a bus with its branches; the check judged it on the narrowest metal along the straight line between its ends. So e3's bus current (3.9 mA in a 2.6 um Metal3 bus) was put on a 0.7 um emitter bar (1.95 mA) and on 1 um straps, Q1's collector bars on 0.73 mA where a quarter of the fingers feed each half, and each of Qc1's ten emitter Via1 arrays on the whole 4.36 mA of the stack that joins them. ``extresist simplify off`` gave the same network.
   The check now puts a probe about every 1 um along every metal of rf_core and bias_opamp, spreads each rppd head's current over probes along its contacts, judges a piece on its cross-section across the line (the current's direction), sums the cuts of a stack's arrays at each level, and takes metals that both ends of a piece lie on inside a stack as side by side, each with its share by width over sheet resistance. With those and the layout unchanged, 10 pieces were over at ff_cold.
   A drawn test case with a row of Via1 cuts along one side of a Metal2 strip and a row of Via2 cuts along the other never came back from Magic's resistance extraction (300 s); it is kept, not run, and listed in ``signoff/pending``. A Metal1 bar that the current crosses stands in for the cross-section test.

Real overloads that the finer check found
   lpk1: R1's whole current (4.36 mA at ff_cold) ran to its stack on Metal2 1.8 um wide (3.6 mA). The Metal2 is now 2.74 um wide.
   c3: R_L's head strip (Metal2 0.37 um, drawn by the resistor generator) and the 2.4 um of Metal1 beside the head carried Q3's current towards Qc3. c3's Metal2 now joins the head strip, and its Via1 field reaches within 0.33 um of the head's row, so the two are one array. The first try brought it within 0.17 um, which broke V1.b1 (dense arrays keep 0.29 um), and then left a Metal2 notch of 0.11 um (M2.b). A widening of the strip down to 94.5 um beside Qc3 was drawn too and taken back: with Metal1 and Metal2 judged side by side, c3 holds 0.50 of its limit without it.
   trim_dac: the fixed switch's 32 um channel fed each of its strips (Metal1 0.26 um, 0.094 mA) into a via stack at its middle, so each half of the strip carried half its 0.30 mA. From 8 um wide, both strips of a switch now carry Via1 and Metal2 along their length. The Metal2 was 0.6 um wide at first, which the kit's DRC passed but our own wide-metal script did not (M2.e asks 0.24 um beside a line over 0.39 um, and the strips were 0.23 um apart); it is 0.38 um wide.
   gnd: the substrate tie stripes' Metal1 (0.8 um) carried 1.05 mA. Magic's extraction of the kit gives diffusion no resistance, so a tie's diffusion shorts gnd's metal along it, and the current in that short is put on the stripe's Metal1. The stripes' Metal1 now runs 0.3 um beyond the diffusion (1.6 um), which holds it with margin whichever way the current really divides.

Met at every corner
   The worst piece is lpk1's Metal2 at 0.790, 0.787, 0.784, 0.795 and 0.801 of its limit at tt, ss_cold, ss_hot, ff_cold and ff_hot (4.39 mA at ff_hot), with no piece over (commit 7f0f8fc, and the same figures in ``signoff run`` at commit df14eef, 21:26 to 21:41 UTC).
   The finer check costs time: rf_core's extraction takes about 110 s in place of 23 s. trim_dac's took 380 s with probes along its metal and 132 s without, and both gave the same worst piece (a switch strip at 0.792), so trim_dac runs without them. A corner takes about 5 minutes.
   After these changes ``make wiring`` gives a noise figure of 4.794 dB at ss_hot with every net's wiring, S21 at least 14.63 dB and mu at least 1.083 (21:26 to 21:28 UTC, commit df14eef).

The model's output admittance fit dipped out of band
   On the repaired core the model bench stopped at four corners: every fit of y22 within the tolerance dipped below zero conductance by more than 2% of the port's admittance, at 60 to 90 GHz, far above the 30 GHz sweep, so the fit refused it (``signoff run`` at commit 7f0f8fc, 20:48 to 21:13 UTC). Taking c3's widening back did not change that.
   Lifting such a dip by a shunt conductance would move the in-band fit by the same amount, so the fit now keeps the poles of each dipping fit and solves its residues again by least squares with the real part held non-negative on the check grid (``passive_refit`` in ``asalna_meas/fit.py``), and keeps the refit closest to the sweep if it is within the tolerance. The refits are within 2.1e-4 of the sweep against the tolerance of 2e-3, and the model's gain error against the transistors is at most 0.036 dB.

Trim beyond the sign-off's samples
----------------------------------

The figures in this section come from ``make trim_samples`` (ff_hot, 240 mismatch samples, with the benches' reference and with 50 uA into the pin), run on the released circuit (2026-12-25, 05:43 to 05:58 UTC, commit 11bcc1b's bench on commit 13de525's circuit) and on the repair (07:24 to 07:34 UTC, commit c30f23c), from scratch decks on the schematic with nominal devices at ff, and from scratch runs of 40 fixed seeds at ff with only the HBTs' mismatch drawn.

Readings beyond the correctable range at ff_hot
   The sign-off's 20 samples a corner passed, but over 240 samples at ff_hot sample 204 read +21.6% (+23.3% with 50 uA into the pin), beyond the +18.75% that code 0 corrects, and ended 5.48% (7.16%) from the target. With 50 uA into the pin sample 112 ended at 4.03%, and the trimmed error had a mean of +1.98% and a sigma of 0.95%.
   Two things added up. The spread of Q1's ratio to its replica at the reading was 5.0% (one sigma), so about one reading in 200 fell beyond the range, and every part drifted up from the reading to ff_hot, by 1.6% on average (1.9% with 50 uA into the pin), on top of up to half a step (1.3%).

Q1's avalanche current at ff_hot
   On the nominal ff part Q1 rose 1.69% from the reading to ff_hot and its replica 0.15%, so the drift was in their ratio.
   At 2.625 V and 85 C Q1's base-collector junction is 0.60 V reverse biased, and avalanche current takes a part of its base current there. The replica's junction sat 34 mV lower, because the vref follower (Nx=1 at 0.67 mA) ran twice the cascode's current density, so Q1's base current fell to 9.54 times the replica's (9.95 at the reading). The drop across R_B fell with it and Q1 gained 1.5% on its replica.
   The follower is now Nx=2, at about the cascode's density. The two junctions are within 1.4 mV at the reading and 5.6 mV at ff_hot, and the nominal part drifts +0.50% there.

R_B against the ratio's spread
   Each of Q1's four Nx=10 and the replica's four Nx=1 devices takes the kit's 10% area draw, so the ratio's area term has a sigma of 7.1%. The drop of the base current across R_B (11 mV with 5 kohm at 27 C) and the emitter wiring's drop degenerate it by 1 + (I R_B / beta + I R_E) / Vt, which was only about 1.6.
   Over the same 40 seeds (HBTs only, with the Nx=2 follower) R_B of 5, 10 and 15 kohm gave a spread of 4.94%, 3.97% and 3.33% at the reading, but the drift to ff_hot went from +0.49% to +0.69% and +0.79% on average and its sigma from 0.25% to 0.39% and 0.48%. Each sample's cascode and follower take their own draws, so the two junctions differ by a few millivolts from part to part, and R_B turns the avalanche current's difference into Vbe. The resistors' own mismatch adds 0.3% to the spread.
   15 kohm was drawn first (10 R_B as three 98 um segments). ``make trim_samples`` on it (06:00 to 06:10 UTC) met both rows, 3.55% at worst with the benches' reference (sample 40) and 3.15% with 50 uA into the pin, where the trimmed error had a mean of +1.17% and a sigma of 0.90%. The drift's spread set those worst cases, so R_B is 10 kohm in two 9.6 um segments, and 10 R_B three 65.56 um segments.

Start-up with the larger base feed
   With 150 kohm in the replica's base feed, its 1 pF bypass left a doublet near 1 MHz. The replica's input resistance (about 114 kohm) divides the resistive path to 0.43 and the bypass the fast one to about 0.9, and Q1 followed the slow part, so start-up to 1% took 1.18 us at ss_hot, where it had taken 0.36 us.
   On the schematic with 150 kohm, a bypass of 0.33 pF gave 0.70 us, 0.15 pF 0.58 us with 78.8 deg at ff_cold, 75 fF 0.53 us with 72.0 deg, and none 0.48 us with 62.3 deg. With 100 kohm, 0.15 pF gives 0.40 us and 73.5 deg, and 0.3 pF 0.45 us and 78.8 deg. The bypass is 10 um square (0.15 pF).

Drawing the new parts
   The Nx=2 follower's collector strip was first fed by a 0.48 um Metal1 band, and the current-density check found 0.83 mA in it at ff_hot against 0.48 mA. The strip is now covered end to end by Metal1 2 um tall, as Qc1's is.
   The check first also put lpk1's current (4.33 mA) on a 0.8 um Metal2 pad of rbase under lpk1's TopMetal1 strip, because it takes every metal at a node's place as the node's, whatever its net. A wide metal of another net hides this, and the narrow pads of the new 10 R_B heads did not, so the heads and their straps now lie clear of lpk1's strip (above y 74.35). The check still reads metals by place and not by net.
   The R_B segments' joins are labelled rb1, rrb1 and rrb2, as in the schematic, so that ``make wiring`` can match Magic's networks to the extracted netlist.

The repair at ff_hot
   Over the 240 samples no reading falls outside the correctable range (the least margin is 7.18%, sample 133 with 50 uA into the pin), and the worst trimmed error is 3.44% with the benches' reference (sample 218) and 3.10% with 50 uA into the pin (sample 40).
   The trimmed error has a mean of +0.78% and a sigma of 0.89% with the benches' reference, and +1.05% and 0.92% with 50 uA into the pin, where the released circuit had +1.98% and 0.95%. Half a step (up to 1.3%) and the drift (+0.66% mean, 0.43% sigma) make it up; the spread of the reading is 3.8%.
   The drift is smallest with Q1's and the replica's junctions matched at ff_hot. A larger follower sink resistor would take most of the 5.6 mV that is left, but the sink must carry all of I_set at code 15 during start-up at ss_cold (0.43 mA). Scaled from the 0.38 mA that 2.4 kohm took there, 1.9 kohm would take about 0.48 mA, which is too little margin, so the sink stays at 1.7 kohm. This was estimated and not simulated.

Open observations
-----------------

The op-amp's operating point starts with the message "The temperature limiting function received NaN" from the HBT self-heating model. The operating point converges and matches the transient's, so the message is noted here and not treated as a failure.

Q3's Vce is 0.68 V at ss_cold (dc bench at 2.375 V), the smallest in the signal path, because Q3's emitter carries 0.27 V of degeneration and Qc3's emitter follows the cascode base. Every row holds at ss_cold, but this is the headroom to watch if the cascode base moves.
