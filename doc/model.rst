Model
=====

``ophmix/model.py`` describes the macro by the equations below, and
``ophmix/model_bench.py`` fills in their parameters from short simulations of
the blocks at one corner. The model bench runs at every sign-off corner, with
the LNA and the quad extracted, and in the same command it runs one
transistor conversion of the whole macro (``benches/conversion.sp``, the
conversion bench's own deck) to compare with. Nothing is shared between
benches or cached, so each corner characterises its blocks afresh.

Block simulations
-----------------

Each deck in ``benches/model/`` simulates one block with its real neighbours
as load. The bias comes from ``ptat_bias`` through a level shifter held on
from the logic level through 1 kohm, in place of the sequencer.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Deck
     - What it simulates
     - Parameters
   * - ``lna_block``
     - LNA with its bias and the board, outputs into an RF short; .ac and
       .noise at the RF and at 3, 5 and 7 LO plus the IF
     - ``y_cb``, ``y_ce``, ``z_cb``, ``z_ce``, short-circuit noise and its
       source part
   * - ``quad_block``
     - quad with its IF load and next stage, driven by Norton currents
       behind a noiseless 780 ohm; pair transfer by a DC sweep of the base
       steering; .ac and .noise with the pair fully steered; IF noise at the
       crossover; IF impedance
     - ``alpha``, ``z_in``, RF noise at the collectors, IF noise,
       ``Z_IF``, the pair's 2 Vt, the pairs' standing current
   * - ``quad_lo``
     - the LO path to the switch bases, four LO periods after twelve
     - the differential base voltage
   * - ``lna_large``
     - LNA transient at three source amplitudes (4, 12 and 20 mV), outputs
       into an RF short
     - cubic fit of the output current's phasor
   * - ``quad_large``
     - quad transient with the LO running, driven at three Norton current
       amplitudes (30, 90 and 150 uA a side) behind 780 ohm
     - cubic fit of the IF phasor against the Norton current

Equations
---------

**Gain.** Each LNA side is a short-circuit transadmittance ``y`` behind its
own output impedance ``z``, and its current divides against the quad's input
impedance ``z_in``. The quad passes ``alpha`` of the differential current to
its collectors, and the switching function ``s(t) = tanh(v_LO(t) / 2Vt)``,
taken from the simulated base voltage and the fitted pair transfer, mixes it
to the IF with its first Fourier coefficient ``c1``:

    G = | (y_cb z_cb / (z_cb + z_in) - y_ce z_ce / (z_ce + z_in)) alpha | c1 / 2 |Z_IF|

An ideal hard-switched pair has ``c1 = 4 / pi``, so the IF carries 2/pi of the
RF current. The LO-transition loss is ``c1`` against ``4 / pi``.

**Noise.** All terms are compared with the source's noise at the LO
fundamental, which counts as signal in both sidebands. The RF noise (the
LNA's short-circuit noise through the signal's own division, and the quad's
tails and bias with the switches taken out) reaches the IF from both
sidebands of every odd LO harmonic ``n`` with ``(c_n / 2)^2``; harmonics above
7 fold at the 7 LO level. The switches reach the IF only while the pair is
switching, so their noise at the crossover is scaled by the time average of
``sech^2(v_LO / 2Vt)``. The IF load's noise is referred to the collectors
through ``Z_IF``. The result is an estimate from .noise, because ngspice has
no periodic noise analysis, and it leaves out correlation between the
sidebands and any noise of the switching transients beyond that weighting.

**Distortion.** Each block's fundamental over amplitude is fitted as a phasor
with ``a1 A + (3/4) a3 A^3``, where ``a1`` and ``a3`` are complex. The real
part of ``a3 / a1`` is the block's expansion or compression, and its
imaginary part is the phase that the block turns through with level (AM-PM).
The LNA (``a``) is fitted against the source EMF. The quad (``b``) is fitted
against the Norton current that drives it, which stands for the LNA's
short-circuit current, so its cubic also holds the pairs' pull on the LNA's
output load. The cascade is

    c1 = b1 a1,   c3 = b1 a3 + b3 a1 |a1|^2

and IIP3 is the source amplitude ``sqrt(4/3 |c1/c3|)``, given as available
power from 50 ohm. The ``|a1|^2`` comes from the conjugated tone in a
third-order product, so the LNA's phase does not rotate the quad's cubic.

**Compression.** At the compression point each pair runs out of tail current
on its negative half, far beyond the range of a cubic. When a pair's RF
current moves by ``i``, its emitter moves by ``V_T ln(1 + i / I_T)``, and the
LNA's output impedance ``z_out`` takes that voltage back from the LNA's
short-circuit current ``i_sc``:

    i_sc / I_T = i / I_T + (z_in / z_out) ln(1 + i / I_T)

where ``z_in`` stands for ``V_T / I_T`` (``model.pair_current``). The ratio
is taken as ``|z_in / z_cb|`` or ``|z_in / z_ce|`` from the small-signal
parameters at the RF, and ``I_T`` is a fully steered pair's collector current
from ``quad_block``. Each LNA side drives its own pair with its share of the
LNA's gain, in antiphase, and the model's compression point is the available
source power at which the fundamental of the two pairs' difference falls
1 dB (``model.compression_point_dbm``). The LNA is taken as linear here,
because its cubic is fitted only up to -24 dBm and cannot be carried to the
compression point. The model bench prints ``iip3_dbm``, ``p1db_dbm`` and
``quad_turn_deg``, the phase that the quad's fitted transfer turns through
from 60 to 300 uA of differential drive.

**Mismatch.** The LO at the IF pins is the tails' difference commutated with
``c1`` into ``Z_IF`` at the LO frequency. The IF offset adds the tails'
difference steered by the mean of ``s(t)`` and each pair's offset, plus the
common current through the load mismatch (``model.if_offset``). The IF offset
record was not run with the model; its figures come from the transistor
bench in doc/mismatch.rst.

Results at the sign-off corners
-------------------------------

The gain and noise figures are from the CI run of 794d913 (``signoff run
signoff/ophmix.toml``), with all five analog blocks extracted and their
parallel fingers merged. The transistor gain is the model bench's own
conversion, started awake.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model gain (dB)
     - Transistor gain (dB)
     - Difference (dB)
     - DSB NF (dB, estimate)
   * - tt
     - 18.85
     - 18.90
     - 0.05
     - 4.58
   * - ss_cold
     - 18.32
     - 18.37
     - 0.04
     - 3.94
   * - ss_hot
     - 18.18
     - 18.29
     - 0.11
     - 5.37
   * - ff_hot
     - 19.26
     - 19.34
     - 0.08
     - 5.09

Linearity
---------

The table sets the model's IIP3 and compression point against the transistor
two-tone at -35 dBm a tone and the compression bench. The figures come from
these runs, on the working tree of da3019f plus the change that brought in
the phasor fits and the pair limit:

- ``signoff sim signoff/ophmix.toml model --corner CORNER``, once for each
  corner
- ``signoff sim signoff/ophmix.toml two_tone --corner tt,ss_cold -j 2``, and
  the same with ``--corner ss_hot,ff_hot``
- ``signoff sim signoff/ophmix.toml compression --corner
  tt,ss_cold,ss_hot,ff_hot -j 2``

All five blocks were extracted with their fingers merged, so the model's
parameters come from extracted blocks and the two-tone and compression
figures are extracted transistors. The CI run of ecfcd3c (``signoff run
signoff/ophmix.toml`` on a clean clone) gave every figure of the table the
same to the digits shown.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model IIP3 (dBm)
     - Two-tone IIP3 (dBm)
     - Model under transistors (dB)
     - Model P1dB (dBm)
     - Compression P1dB (dBm)
     - Model under transistors (dB)
   * - tt
     - -10.04
     - -9.67
     - 0.37
     - -20.81
     - -20.28
     - 0.53
   * - ss_cold
     - -13.71
     - -13.26
     - 0.45
     - -23.61
     - -23.23
     - 0.38
   * - ss_hot
     - -7.95
     - -7.89
     - 0.06
     - -19.15
     - -18.74
     - 0.41
   * - ff_hot
     - -7.99
     - -7.10
     - 0.88
     - -18.74
     - -18.02
     - 0.72

The model's IIP3 lies 0.1 to 0.9 dB under the transistors' at every corner,
where the magnitude-only cascade that it replaces read -8.2 dBm at tt and
-8.9 dBm at ss_cold, 1.5 and 4.4 dB optimistic. The term that the old
cascade left out is the quad's AM-PM. The LNA expands, because its CE devices
are driven by voltage, and the pairs compress as the RF swings their current
toward zero. Their in-phase parts nearly cancel, and what is left is the
quadrature part of the quad's cubic, which a fit of magnitudes throws away.
The table gives the cubic terms referred to the source EMF, ``a3 / a1`` for
the LNA and ``(b3 / b1) |a1|^2`` for the quad, in 1/V², worked out with the
model's own fits from the sweeps of the model runs above.

.. list-table::
   :header-rows: 1

   * - Corner
     - LNA
     - Quad
     - Sum
     - IIP3, whole (dBm)
     - IIP3, real parts only (dBm)
     - Quad's turn, 60 to 300 uA (degrees)
   * - tt
     - 36.6 - 1.1j
     - -40.9 - 32.3j
     - -4.3 - 33.4j
     - -10.04
     - -1.1
     - -0.35
   * - ss_cold
     - 67.0 - 1.4j
     - -96.7 - 71.0j
     - -29.7 - 72.4j
     - -13.71
     - -9.5
     - -0.87
   * - ss_hot
     - 25.5 - 0.7j
     - -28.3 - 19.9j
     - -2.7 - 20.6j
     - -7.95
     - 0.9
     - -0.25
   * - ff_hot
     - 23.2 - 0.9j
     - -21.5 - 20.0j
     - 1.8 - 20.9j
     - -7.99
     - 2.8
     - -0.19

Most of the turn is in the pairs themselves, not in the switching. We held
the tt quad's pairs fully steered with no LO (a copy of ``quad_large`` with
the base steering of ``quad_block``, run once outside the benches at tt only
and not kept).
Their RF collector current over the Norton drive turned by -0.25 degrees
from 30 to 150 uA a side, against -0.32 degrees for the switched quad's IF
over the same levels. A pair's emitter charges through ``V_T / I``, and that
resistance rises as the RF swings the pair's current down, so the pair's
delay grows with level. At rest the same delay shows as the 12 degree lag of
the quad's ``alpha`` at 2.02 GHz.

A second check, run once outside the benches at tt and ss_cold and not
kept, put 0 V probes
between the LNA and the quad in a copy of ``benches/two_tone.sp``. At -35 dBm a tone the differential
current into the quad carried its third-order product 68 dB under the tone at
tt and 62 dB at ss_cold, while the LNA's cubic alone gives 49 and 44 dB and
the IF 51 and 43 dB. The pairs' pull on the LNA's load cancels the LNA's
expansion at the quad's inputs, and the products at the IF come from inside
the quad. The old fit against the measured input current missed this too,
because the sweep's current already carried the pull.

The sweeps are short enough for CI. Five levels at a 0.5 ps step limit in
place of three at 2 ps moved the IIP3 at tt from -10.04 to -10.05 dBm and the
quad's turn from -0.350 to -0.351 degrees. The compression point needs no
simulation of its own, because it takes ``z_in``, ``z_cb``, ``z_ce``, the LNA's
gain and the pairs' standing current from the decks above. It lies 0.4 to
0.7 dB under the compression bench at every corner. The LNA's expansion,
which it leaves out, would raise it, and the gap has not been broken down
further.

The noise terms at ss_hot, the worst corner, relative to the source at the
fundamental: LNA 1.11, IF load 0.57, quad tails and bias 0.39, switches
while switching 0.17, source folded from the LO harmonics 0.08. The IF load
term is seven times the 0.08 of the hand estimate in doc/dsb_estimate.rst. A
rough calculation agrees with the model: the two 600 ohm loads give about
1.5e-17 V²/Hz across the IF, and the source gives about 3.2e-17 V²/Hz there
(its noise at the pin, 2e-19 V²/Hz, times the gain squared in both
sidebands), so the load term is near 0.5. The model's figure replaces the
estimate, which still meets the limit with 2.3 dB to spare at ss_hot.

Low-gain mode
-------------

The model takes the mode as a parameter. The model bench runs the LNA's two
block decks a second time with gain_low high (``gain_mode = 1``) in a folder
of its own, and the low-gain figures use those LNA parameters with the same
quad, LO and IF load. No other equation changes: the low-gain LNA is again a
pair of short-circuit transadmittances behind their output impedances. The
figures below are from the CI run of 794d913; the transistor gain beside
them is the compression bench's small-signal level in low gain, at the same
2.02 GHz and -40 dBm, from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model gain, low (dB)
     - Transistor gain, low (dB)
     - Gain step, model / transistors (dB)
     - DSB NF, low (dB, estimate)
     - IIP3, low, model (dBm)
   * - tt
     - 8.49
     - 8.51
     - 10.36 / 10.39
     - 12.86
     - -1.10
   * - ss_cold
     - 8.06
     - 8.05
     - 10.27 / 10.32
     - 12.10
     - -4.33
   * - ss_hot
     - 8.04
     - 8.12
     - 10.14 / 10.17
     - 13.32
     - -0.06
   * - ff_hot
     - 8.79
     - 8.86
     - 10.47 / 10.48
     - 13.35
     - 1.29

The low-gain model agrees with the transistors within 0.08 dB at every
corner. ``make records`` also runs the model bench with its own transistor
conversion in low gain (``python3 -m ophmix.model_bench --low-conversion``,
bench model_low of benches/records/records.toml, row model_agreement_low):
on 794d913 with all five blocks extracted, the model's low-gain conversion
gain is within 0.025, 0.011, 0.073 and 0.067 dB of that conversion at tt,
ss_cold, ss_hot and ff_hot.

The low-gain IIP3 of the model sits beside the transistor two-tone at -28 dBm
a tone, which ``make records`` runs at tt and ss_cold: on 794d913 the transistors read -1.5 dBm at tt and -4.3 dBm at ss_cold,
against the model's -1.1 and -4.3 dBm, 0.4 and 0.02 dB apart. The
transistor products' slope against -24 dBm a tone is 3.20 and 3.22 there.

Records outside CI
------------------

``make records`` runs these through ``benches/records/records.toml``. The
noise over the IF and the LO feedthrough below are from ``signoff sim
benches/records/records.toml if_noise`` and ``lo_mismatch --samples 100
--seed 1`` at tt, with the LNA and quad extracted; they were run before the
bias cell, the IF load and the level shifter were drawn, and not again
since. The band record (tt and ss_hot) was run on 794d913 and the high-gain
two-tone record (tt and ss_cold) on 16631bf, with all five blocks extracted.

**Over the band.** The model at six RF frequencies, the LO 20 MHz below
each, at tt and at ss_hot, where the gain and the noise figure read worst,
in both gain modes (``signoff sim benches/records/records.toml band --corner
tt,ss_hot`` on 794d913, all five blocks extracted):

.. list-table::
   :header-rows: 1

   * - RF (GHz)
     - Gain, tt / ss_hot (dB)
     - Gain, low, tt / ss_hot (dB)
     - DSB NF, tt / ss_hot (dB, estimate)
     - DSB NF, low (dB, estimate)
     - IIP3, tt / ss_hot (dBm)
     - IIP3, low (dBm)
   * - 0.70
     - 19.21 / 18.66
     - 8.78 / 8.45
     - 4.85 / 5.52
     - 13.06 / 13.36
     - -8.8 / -6.9
     - -0.5 / 0.5
   * - 1.02
     - 19.17 / 18.60
     - 8.76 / 8.42
     - 4.65 / 5.34
     - 12.87 / 13.21
     - -8.7 / -6.6
     - -0.5 / 0.5
   * - 1.52
     - 19.03 / 18.42
     - 8.65 / 8.26
     - 4.57 / 5.31
     - 12.81 / 13.21
     - -9.1 / -6.7
     - -0.9 / 0.1
   * - 2.02
     - 18.85 / 18.18
     - 8.49 / 8.04
     - 4.58 / 5.37
     - 12.86 / 13.32
     - -9.6 / -7.3
     - -1.1 / -0.1
   * - 2.52
     - 18.62 / 17.89
     - 8.28 / 7.77
     - 4.64 / 5.50
     - 12.96 / 13.49
     - -9.8 / -7.5
     - -1.4 / -0.4
   * - 3.00
     - 18.37 / 17.57
     - 8.06 / 7.48
     - 4.74 / 5.67
     - 13.11 / 13.71
     - -9.9 / -8.0
     - -1.5 / -0.6

In high gain the gain falls by 0.8 dB from 0.7 to 3 GHz at tt and by 1.1 dB
at ss_hot, and the noise figure is lowest near 1.5 to 2 GHz. The IIP3 stays
within 1.2 dB over the band at tt and 1.4 dB at ss_hot. In low gain the gain
falls by 0.7 and 1.0 dB, and the step between the modes stays between 10.3
and 10.4 dB at tt. Which block parameter moves each figure was not broken
down, and the two-tone was run at 2.02 GHz only.

**Over the IF.** The DSB noise figure at 2 GHz with the IF-side noise and
``Z_IF`` taken at each IF frequency from 1 kHz to 178 MHz. Its floor is
4.44 dB. It is 4.45 dB at 10 MHz, 4.64 dB at 100 kHz, 6.07 dB at 10 kHz and
8.29 dB at 3.2 kHz, so the flicker corner, where the figure stands 3 dB above
its floor, lies between 3.2 and 5.6 kHz, far under the 20 MHz IF. The rise
is in the IF noise other than the switches', whose own part stays flat in
.noise. Which device it comes from was not broken down.

**LO feedthrough over mismatch.** One hundred samples of the quad block at
tt, seed 1. The two pairs' collector currents, fully steered, differ by a
sigma of 3.35 uA (1.2 % of 269 uA), and
the model turns that into an LO amplitude at the IF pins with a sigma of
0.052 mV (worst of 100: 0.23 mV). The transistor bench ``if_offset`` gave
0.05 mV over 100 samples on the schematic (doc/mismatch.rst) and 0.10 mV over
CI's 10 samples with the quad extracted, so the model accounts for the
tails' part and leaves out the capacitive leaks of the drawn quad.

**Two tones on transistors.** The macro, leaf cells extracted, at tt and at
ss_cold, where the two-tone reads lowest, with two tones at 2.02 and
2.025 GHz (``benches/two_tone.sp``, read by ``scripts/two_tone.py``; run by
``signoff sim benches/records/records.toml two_tone --corner tt,ss_cold
--at pin_dbm=-40,-35,-30`` on 16631bf):

.. list-table::
   :header-rows: 1

   * - Corner
     - Power a tone (dBm)
     - Fundamental at 20 MHz (dBm)
     - IM3 at 15 MHz (dBm)
     - IIP3 (dBm)
   * - tt
     - -40
     - -43.4
     - -104.2
     - -9.6
   * - tt
     - -35
     - -38.4
     - -89.1
     - -9.7
   * - tt
     - -30
     - -33.5
     - -72.2
     - -10.7
   * - ss_cold
     - -40
     - -43.6
     - -98.3
     - -12.6
   * - ss_cold
     - -35
     - -38.7
     - -82.1
     - -13.3
   * - ss_cold
     - -30
     - -34.0
     - -64.8
     - -14.6

The -35 dBm level is the one to read: at -40 dBm the products lie within
about 20 dB of the simulator's floor, and at -30 dBm the products are off
the 1:3 slope (3.4 dB/dB at tt, 3.5 at ss_cold). At -35 dBm the records read
the CI run's -9.67 and -13.26 dBm, against the model's -10.04 and -13.71 dBm
(Linearity, above). Both meet the stretch row's -15 dBm.
