Crossing runs
=============

The specification's corners pair slow devices with the low supply and fast ones with the high supply.
The crossings below pair them the other way, and slow transistors with fast passives and the reverse, at both ends of the temperature range.
They are defined in ``benches/crossings.toml`` and run by ``make crossings``, outside CI, which writes every result to ``build/crossings.log``.

The figures here come from ``make crossings`` in the work tree on 2026-12-24, 09:19 to 09:47 UTC, at commit 9627434, with rf_core, bias_opamp and trim_dac extracted.
Every bench of the amplifier ran at each crossing (the trim with its 20 mismatch samples), and so did each drawn block's own bench.
Nothing failed and no binding row was missed, so no crossing is kept as a row of its own. The stretch row for group delay variation was missed at every crossing but two, as at the corners.
The crossing runs of the last release (commit 80123e0, 01:28 to 01:49 UTC) are replaced by these.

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
     - 17.20
     - -14.54
     - 1.091
     - 3.24
     - 17.50
     - 1.19
     - 91.3
     - 0.23
     - 3.68
   * - ff_hot_low
     - 16.31
     - -11.69
     - 1.111
     - 3.45
     - 16.43
     - 1.33
     - 75.6
     - 0.17
     - 2.03
   * - slow_fastpass_hot
     - 14.97
     - -10.03
     - 1.107
     - 4.16
     - 15.10
     - 1.34
     - 92.8
     - 0.25
     - 2.05
   * - slow_fastpass_cold
     - 17.27
     - -12.73
     - 1.108
     - 2.85
     - 17.34
     - 1.19
     - 84.1
     - 0.16
     - 2.28
   * - fast_slowpass_hot
     - 16.26
     - -12.59
     - 1.092
     - 3.89
     - 16.58
     - 1.31
     - 82.9
     - 0.23
     - 1.76
   * - fast_slowpass_cold
     - 18.32
     - -12.86
     - 1.093
     - 2.64
     - 18.65
     - 1.23
     - 79.5
     - 0.19
     - 3.05

The drawn blocks' own rows held too: the op-amp's open-loop gain was 46.7 dB or more (fast_slowpass_hot), the DAC's code-15 to code-0 ratio was within 0.43% of 47/32 (slow_fastpass_hot), and the amplifier's S21 at 6.5 GHz was 15.1 dB or more (slow_fastpass_hot).
The supply current in the dc bench ran from 9.12 to 10.32 mA. The highest, at fast_slowpass_cold (2.625 V, -20 C), is above 10 mA; the specification sets the supply current at 2.5 V, 27 C and typical process only, where it is 9.82 mA.

The smallest margins are S11 at slow_fastpass_hot (-10.03 dB against -7 dB) and the noise figure at the same crossing (4.16 dB), as in the last release. mu is lowest at ss_cold_high (1.091).
