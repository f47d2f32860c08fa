Crossing runs
=============

The specification's corners pair slow devices with the low supply and fast ones with the high supply.
The crossings below pair them the other way, and slow transistors with fast passives and the reverse, at both ends of the temperature range.
They are defined in ``benches/crossings.toml`` and run by ``make crossings``, outside CI, which writes every result to ``build/crossings.log``.

The figures here come from ``make crossings`` in the work tree on 2026-12-24, 01:28 to 01:49 UTC, at commit 80123e0, with rf_core, bias_opamp and trim_dac extracted.
Every bench of the amplifier ran at each crossing (the trim with its 20 mismatch samples), and so did each drawn block's own bench.
Nothing failed and no row was missed, so no crossing is kept as a row of its own.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, passives and HBTs
     - Supply, temperature
   * - ss_cold_high
     - ss, wcs
     - 2.625 V, -20 C
   * - ff_hot_low
     - ff, bcs
     - 2.375 V, 85 C
   * - slow_fastpass_hot
     - ss MOS and wcs HBT, bcs resistors and capacitors
     - 2.375 V, 85 C
   * - slow_fastpass_cold
     - ss MOS and wcs HBT, bcs resistors and capacitors
     - 2.625 V, -20 C
   * - fast_slowpass_hot
     - ff MOS and bcs HBT, wcs resistors and capacitors
     - 2.375 V, 85 C
   * - fast_slowpass_cold
     - ff MOS and bcs HBT, wcs resistors and capacitors
     - 2.625 V, -20 C

Results
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 min (dB)
     - S11 max (dB)
     - mu min
     - NF max (dB)
     - Tone gain (dB)
     - Vce max at 2.625 V (V)
     - Phase margin (deg)
     - Start-up (us)
     - Trimmed Q1 (%)
   * - ss_cold_high
     - 18.37
     - -14.66
     - 1.104
     - 3.18
     - 19.63
     - 1.20
     - 91.5
     - 0.23
     - 1.92
   * - ff_hot_low
     - 15.77
     - -11.85
     - 1.127
     - 3.43
     - 16.84
     - 1.40
     - 75.8
     - 0.17
     - 1.77
   * - slow_fastpass_hot
     - 15.04
     - -10.35
     - 1.123
     - 4.10
     - 15.93
     - 1.39
     - 92.9
     - 0.25
     - 1.99
   * - slow_fastpass_cold
     - 17.01
     - -13.61
     - 1.123
     - 2.76
     - 18.16
     - 1.26
     - 84.2
     - 0.16
     - 2.17
   * - fast_slowpass_hot
     - 17.18
     - -12.73
     - 1.107
     - 3.78
     - 18.23
     - 1.33
     - 83.1
     - 0.23
     - 1.82
   * - fast_slowpass_cold
     - 19.01
     - -12.72
     - 1.107
     - 2.54
     - 20.23
     - 1.23
     - 79.7
     - 0.19
     - 2.21

The drawn blocks' own rows held too: the op-amp's open-loop gain was 46.7 dB or more (fast_slowpass_hot), the DAC's code-15 to code-0 ratio was within 0.43% of 47/32 (slow_fastpass_hot), and the amplifier's S21 at 6.5 GHz was 16.0 dB or more (slow_fastpass_hot).
The supply current ran from 8.69 to 9.13 mA.

The smallest margins are S11 at slow_fastpass_hot (-10.35 dB against -7 dB, the lowest of any run so far) and the noise figure at the same crossing (4.10 dB). The cause of the S11 shift was not traced.
The lowest Vce in the signal path is the stage-1 cascode's, 0.77 V at fast_slowpass_hot with 2.375 V.
