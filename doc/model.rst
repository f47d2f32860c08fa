The asalna_lna model
====================

asalna_lna (``va/asalna_lna.va``) is the view that a radio integrator simulates in place of
our transistors. It is a unilateral two-port in admittance form between rf_in and rf_out,
with a cubic term ahead of the forward transfer and correlated input-referred noise.
One compiled module serves every corner, and each corner has its own ``.model`` card, fitted
to the extracted amplifier by the ``model`` bench of ``signoff/asalna.toml``.

Equations
---------

With v1 and v2 the port voltages and currents taken into the ports,

.. code-block:: text

   i1 = y11(s) v1
   i2 = y21(s) u(v1) + y22(s) v2
   u(v) = vsat tanh(v / vsat),  vsat = 1 / sqrt(-3 a3)     for a3 < 0
   u(v) = v (1 + a3 v^2)                                   otherwise

The tanh has the cubic term a3 and saturates above compression, where a bare cubic would
fold back and give a user's deck a gain that falls to zero and then rises again.

Each admittance is a sum of partial fractions over its own poles, with s normalised to
2 pi 1 GHz, and each pole is a state equation with ``ddt()`` on an internal node. The module
has room for four real poles and six complex pairs per admittance, and a section with zero
residue is inert. The input and output admittances also have a constant and a capacitance.
We leave y12 out, because the extracted amplifier's is more than 30 dB below y21 across
0.5 to 30 GHz (at tt, |y12| is 6 uS against 250 mS for |y21| at 6.5 GHz), and a unilateral
model whose port admittances have a non-negative real part is stable with any passive
terminations.

The noise seen from a source resistance Rs, with x = f / 1 GHz, is

.. code-block:: text

   S(Rs, f) = en_w + en_f x^2 + en_l / (x^2 + 0.01) + in_w (Rs + rcor)^2     V^2/Hz

as a series voltage and a shunt current at the input. The current's source also drives rcor
in series, which gives the correlation between the two. The rising and falling terms come
from white sources shaped by a ``ddt()`` and by a pole at 0.1 GHz.

The fit
-------

At each corner the bench simulates the extracted amplifier with trim code 6 and then fits:

* Y-parameters of the bare amplifier (no mixer capacitance) from the two AC runs, 0.5 to
  30 GHz, port 1 at 50 ohm and port 2 at 100 ohm. Each admittance is fitted on its own by
  scikit-rf's vector fitting, from few poles upwards, until the rms error is below 0.2% of its
  largest value. For y11 and y22 the fit must also keep its real part non-negative from DC to
  300 GHz, as the transistors' is across the sweep; an order that dips below is passed over.
* The noise from ``.noise`` at source resistances of 25, 50 and 100 ohm, less the source's own
  noise. For each rcor on a 0.5 ohm grid from -200 to 200 ohm the four densities are fitted by
  non-negative least squares, and the best rcor is kept.
* a3 from a two-tone transient on the transistors at -50 and -45 dBm a tone, 6.475 and
  6.525 GHz. For a cubic the third-order product over the fundamental is
  3/4 |a3| A^2 / (1 + 9/4 a3 A^2), with A a tone's amplitude at the model's input node, so the
  -45 dBm run gives a3. The -50 dBm run must show the product's slope of 3 to within 1 dB, and
  the fundamental's gain between the two gives the sign.

The card is written to ``asalna_lna.model`` in the bench's run folder, and the bench then
simulates the model in the same deck forms. It prints:

========================  ==================================================================
Figure                    Meaning
========================  ==================================================================
gain_error_db             model against transistors, transducer gain of the -40 dBm, 6.5 GHz
                          tone from 50 ohm into the mixer load, both by the tone bench's deck
                          form and reduction (row model_gain_error)
iip3_dbm                  two-tone sweep on the model at 6.5 GHz, tones 50 MHz apart, -50 to
                          -20 dBm a tone (row iip3, stretch)
flatness_db               peak-to-peak S21 of the model from 3.1 to 10.6 GHz with the mixer
                          load (row gain_flatness, stretch)
transistor_flatness_db    the same for the transistors' fitted Y-parameters with 150 fF added
nf_*_db, model_nf_*_db    noise figure at 3.1, 6.5 and 10.6 GHz, transistors and model
im3_dbc                   the transistors' third-order product against the tone at -45 dBm
fit_error_*               rms fit error of each admittance
========================  ==================================================================

The bench also writes ``asalna.s2p``, the bare amplifier's S-parameters renormalised to
50 ohm, which ``make touchstone`` collects into ``build/touchstone/asalna_CORNER.s2p``.

Results at the five corners
---------------------------

From the model bench in ``signoff run signoff/asalna.toml`` in the work tree at commit 9627434
(2026-12-24, 09:03 to 09:17 UTC). Gains are the tone bench's transducer gain at -40 dBm and
6.5 GHz.

=======  ==========  ==========  ==========  =========  =========  ===========  ===========
Corner   Transistor  Model       Gain error  Model      Model      NF 3.1 GHz   NF 10.6 GHz
         gain (dB)   gain (dB)   (dB)        IIP3       flatness   transistor   transistor
                                             (dBm)      (dB)       / model (dB) / model (dB)
=======  ==========  ==========  ==========  =========  =========  ===========  ===========
tt       17.091      17.063      0.028       -10.8      2.03       2.86 / 2.47  3.20 / 3.30
ss_cold  17.444      17.425      0.019       -9.8       2.68       2.47 / 2.17  3.25 / 3.07
ss_hot   15.330      15.301      0.029       -10.2      2.77       3.39 / 3.03  4.64 / 4.41
ff_cold  18.518      18.500      0.017       -11.6      2.12       2.49 / 2.07  2.30 / 2.44
ff_hot   16.545      16.501      0.044       -11.8      2.40       3.38 / 2.89  3.42 / 3.62
=======  ==========  ==========  ==========  =========  =========  ===========  ===========

Row model_gain_error (at most 1 dB) is met at every corner, within 0.05 dB. The stretch row
iip3 (at least -12 dBm) is met at every corner, lowest at ff_hot, where the gain is highest for
Q3's own intercept. The stretch row gain_flatness (at most 1.5 dB) is missed at every corner,
worst at ss_hot. The transistors' own flatness, from their fitted Y-parameters with the mixer's
150 fF, is within 0.01 dB of the model's at tt. At 3.1 GHz the model's noise figure reads 0.3 to
0.5 dB low, because the fitted noise shapes do not follow the steep rise of the input-referred
noise towards the bottom edge of the band.

Transistors against the model in the two-tone sweep
----------------------------------------------------

``make linearity LINEARITY_CORNERS="tt ss_hot"`` runs the same two-tone sweep (6.475 and
6.525 GHz, -70 to -20 dBm a tone, the same reduction) on the extracted transistors, at tt and at
ss_hot, and a single-tone compression sweep at 6.5 GHz for the input P1dB. The two-tone sweep
ran on commit 9627434 and finished on 2026-12-24 at 09:30 UTC, and the model's figures are from
the sign-off run above.

======  ===================  =============  ==========
Corner  Transistors (dBm)    Model (dBm)    Difference
======  ===================  =============  ==========
tt      -11.21               -10.79         +0.42 dB
ss_hot  -10.51               -10.22         +0.29 dB
======  ===================  =============  ==========

The compression sweep in the same run gives an input P1dB of -22.8 dBm at tt and -21.6 dBm at
ss_hot (finished 10:30 UTC). The last release compressed by 1 dB at -30.7 dBm at tt (the same
sweep on commit d0a849a, 2026-12-24, 07:12 to 07:34 UTC).

The same sweep on commit 3196b48, with Q3 at 3.2 mA, gave the transistors -12.74 dBm at tt and
-11.97 dBm at ss_hot against the model's -12.27 and -11.67 dBm (finished 09:00 UTC). In the
last release, with Q2 at 0.5 mA, the transistors read -21.92 dBm at tt and -25.01 dBm at ss_hot.

A first model took a3 from the gain drop of a single tone at -35 dBm. Its IIP3 at tt was
-19.89 dBm (CI run of commit d9f9998), 2.0 dB above the transistors', because the transistors'
third-order product stood about 4 dB higher than their compression implies. The fit takes a3
from the transistors' own product, as described above.

The two sweeps at tt, output power a tone into the mixer's 100 ohm (transistors from
``make linearity``, model from the sign-off run above):

========  =====================  =====================  =====================  =====================
Level     Transistors,           Model,                 Transistors,           Model,
(dBm)     fundamental (dBm)      fundamental (dBm)      product (dBm)          product (dBm)
========  =====================  =====================  =====================  =====================
-55       -37.904                -37.918                -126.050               -126.794
-50       -32.906                -32.920                -111.971               -111.811
-45       -27.911                -27.927                -96.238                -96.368
-40       -22.934                -22.948                -80.735                -81.322
-35       -18.011                -18.015                -64.611                -66.446
-30       -13.394                -13.222                -45.776                -51.895
-25       -9.881                 -8.817                 -30.629                -38.235
========  =====================  =====================  =====================  =====================

From -55 to -40 dBm the two agree to 0.8 dB in the product and 0.02 dB in the fundamental. Above
-40 dBm the transistors' product rises faster than a cube, and their fundamental compresses
differently from the tanh, so the model is a small-signal and intercept model, not a
large-signal one.
