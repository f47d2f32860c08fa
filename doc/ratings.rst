Ratings from recorded runs
==========================

The datasheet's absolute maximum ratings and its fastest supply ramp come from ``make ratings`` (``benches/ratings.toml``, ``benches/burst.sp`` and ``benches/ramp.sp``, reduced by ``asalna_meas/ratings.py``) on the extracted core, run in the work tree on the circuit and layout of commit 4762d8a on 2026-12-25 from 06:39 to 06:52 UTC on three cores.
The kit's limits are those of the npn13G2 in its process specification: BVCEO 1.4 to 1.6 V, BVCBO 3.8 to 4.8 V, BVEBO 1.0 to 1.6 V. The runs count an HBT as overstressed above 1.5 V between collector and emitter, and above 1.0 V of reverse base-emitter voltage.

Input bursts
------------

A 6.5 GHz burst of 20 ns from a 50 ohm source at levels from -30 to +10 dBm available, at tt, ss_cold and ff_hot with trim code 6. Each case records every HBT's peak reverse base-emitter voltage and peak Vce with the time spent over the limits, the cascode base's lowest voltage, and the time from the burst's end until Q1's current is within 1% of idle.

.. list-table::
   :header-rows: 1

   * - Level
     - Highest reverse Vbe
     - Highest Vce, time above 1.5 V
     - cb lowest
     - Q1 within 1% after
   * - -30 dBm
     - -0.71 V (none reversed)
     - 1.481 V, ff_hot (none above 1.5 V)
     - 1.872 V, ss_cold
     - 0 ns
   * - -25 dBm
     - -0.68 V
     - 1.615 V, Q2 at ff_hot, 4.9 ns (tt and ss_cold under 1.5 V)
     - 1.870 V
     - 1 ns
   * - -20 dBm
     - -0.46 V
     - 1.878 V, Q2 at ff_hot, 6.7 ns
     - 1.866 V
     - 30 ns
   * - -10 dBm
     - 0.931 V, Q2 at ff_hot
     - 2.216 V, Q2 at ff_hot; two HBTs above 1.5 V for up to 6.8 ns
     - 1.617 V
     - 103 ns
   * - 0 dBm
     - 1.465 V, Q2 at ff_hot, 8.5 ns above 1.0 V
     - 2.899 V, Qc1 at ff_hot; up to five HBTs, the follower for 29.8 ns
     - 1.046 V
     - 162 ns
   * - +10 dBm
     - 1.875 V, Q1 at ff_hot
     - 2.897 V, Qc1 at ff_hot; up to six HBTs, Q1 for 93.0 ns
     - 0.846 V
     - 429 ns

Up to -10 dBm no HBT's base-emitter junction is reversed beyond 1.0 V at any of the three corners, and the overshoot above 1.5 V lasts at most 6.8 ns with the bases held from low impedance, under BVCBO. From 0 dBm Q2's (and at +10 dBm Q1's) reverse base-emitter voltage passes the kit's least BVEBO. The input power rating is therefore -10 dBm in gain mode; from -25 dBm up some HBTs pass 1.5 V for a few nanoseconds, and at -30 dBm none does.
The cascode base droops with the rectified base currents of Qc1 and Qc3 against Ccb (60 by 60 um) and recovers with Q1 (design review, finding 36).

Supply ramps
------------

The supply (to 2.625 V at ff_hot and 2.375 V at ss_cold) and iref (to 50 uA) ramp together from zero in 10, 100, 300 and 1000 ns, at codes 0, 6 and 15; each case records how long each HBT sits above 1.5 V.

.. list-table::
   :header-rows: 1

   * - Ramp
     - ff_hot, 2.625 V
     - ss_cold, 2.375 V
   * - 10 ns
     - seven HBTs, the follower at 2.51 V, Q1 above 1.5 V for up to 180 ns
     - four HBTs, the follower at 2.36 V, Q2 above for up to 51 ns
   * - 100 ns
     - three HBTs, Q2 at 1.84 V, Q1 above 1.5 V for up to 155 ns
     - none above 1.5 V (1.493 V, Q2)
   * - 300 ns
     - three HBTs, the replica at 1.582 V for up to 83.7 ns (code 15)
     - none (1.314 V)
   * - 1000 ns
     - none (1.350 V, Q2)
     - none (1.176 V)

So a supply that rises from 0 to its value in 1 us or more keeps every HBT under 1.5 V at both corners and every code; faster ramps overstress some HBTs for tens to hundreds of nanoseconds at ff_hot.

Supply above its range
----------------------

After a 1 us ramp to 2.7, 2.8 and 2.9 V at ff_hot and ff_cold, codes 0 and 15, the steady state:

.. list-table::
   :header-rows: 1

   * - Supply
     - ff_hot
     - ff_cold
   * - 2.7 V
     - 1.423 V (Q2), none above 1.5 V
     - 1.299 V (Q1)
   * - 2.8 V
     - Q2 at 1.50 to 1.52 V to the end of the run
     - 1.378 V (Q1)
   * - 2.9 V
     - Q2 at 1.59 to 1.62 V to the end of the run, and three HBTs above 1.5 V
     - 1.460 V (Q2)

The supply rating is therefore 2.7 V: at 2.8 V Q2 sits at the 1.5 V line at ff_hot in steady state.

Temperature
-----------

Every run of the project lies within the specification's -20 to 85 C, and none was made outside it, so the datasheet rates the temperature at that range.
