* bias_opamp: two-stage Miller op-amp of the bias loop

.subckt bias_opamp inp inn out ibias vcc gnd

* bias mirror
xmb ibias ibias vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
xmt tail ibias vcc vcc sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=11u pd=11u

* input pair
* The pair is degenerated to bring gm1 down to about 16 uS, because the replica
* adds 20 dB of gain inside the loop.
* Each degeneration resistor is drawn as four 38.2 um segments in series, interleaved
* ABBAABBA with the other. The 0.8 um taken off the length pays for the six extra heads,
* so each stays at 153.6 um worth of resistance.
xrs1a tail r1a gnd rppd w=1u l=38.2u
xrs1b r1a r1b gnd rppd w=1u l=38.2u
xrs1c r1b r1c gnd rppd w=1u l=38.2u
xrs1d r1c s1 gnd rppd w=1u l=38.2u
xrs2a tail r2a gnd rppd w=1u l=38.2u
xrs2b r2a r2b gnd rppd w=1u l=38.2u
xrs2c r2b r2c gnd rppd w=1u l=38.2u
xrs2d r2c s2 gnd rppd w=1u l=38.2u
* xm1 to xm4 are each drawn as two halves of a common-centroid row (ABBA, dummies at the ends).
xm1a d1 inn s1 tail sg13_hv_pmos w=10u l=1u as=5p ad=5p ps=11u pd=11u
xm1b d1 inn s1 tail sg13_hv_pmos w=10u l=1u as=5p ad=5p ps=11u pd=11u
xm2a o1 inp s2 tail sg13_hv_pmos w=10u l=1u as=5p ad=5p ps=11u pd=11u
xm2b o1 inp s2 tail sg13_hv_pmos w=10u l=1u as=5p ad=5p ps=11u pd=11u
* The load mirror is 8 um long. Its mismatch reaches the input through gm3 over the
* degenerated pair's 16 uS, and at 1 um that gave 30 mV of offset, a 10% error in the
* replica current that the proportional trim cannot remove.
xm3a d1 d1 gnd gnd sg13_hv_nmos w=4u l=8u as=2p ad=2p ps=5u pd=5u
xm3b d1 d1 gnd gnd sg13_hv_nmos w=4u l=8u as=2p ad=2p ps=5u pd=5u
xm4a o1 d1 gnd gnd sg13_hv_nmos w=4u l=8u as=2p ad=2p ps=5u pd=5u
xm4b o1 d1 gnd gnd sg13_hv_nmos w=4u l=8u as=2p ad=2p ps=5u pd=5u

* output stage
* xm6 is wide so that it runs near weak inversion (about 0.5 mS). At 0.23 mS the Miller
* output impedance turned inductive and rang with the bias node near 35 MHz (9 dB gain margin).
xm6 out o1 gnd gnd sg13_hv_nmos w=64u l=1u ng=4 as=32p ad=32p ps=72u pd=72u
* xm7 is drawn as four 10 um fingers.
xm7 out ibias vcc vcc sg13_hv_pmos w=40u l=2u ng=4 as=20p ad=20p ps=41u pd=41u

* compensation
xrz o1 mid gnd rppd w=1u l=11.27u
xcc mid out cap_cmim w=36.5u l=36.5u

.ends bias_opamp
