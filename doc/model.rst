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
       ``Z_IF``, the pair's 2 Vt
   * - ``quad_lo``
     - the LO path to the switch bases, four LO periods after twelve
     - the differential base voltage
   * - ``lna_large``
     - LNA transient at five source amplitudes (4 to 20 mV)
     - cubic fit of the output current
   * - ``quad_large``
     - quad transient with the LO running at five RF current amplitudes
       (30 to 150 uA a side)
     - cubic fit of the IF amplitude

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

**Distortion.** The LNA's and the quad's fundamentals over amplitude are fitted
with ``a1 A + (3/4) a3 A^3``. The two cubics are cascaded through the signal's
division (``c1 = b1 a1``, ``c3 = b1 a3 + b3 a1^3``) and IIP3 is the source
amplitude ``sqrt(4/3 |c1/c3|)``, given as available power from 50 ohm.

**Mismatch.** The LO at the IF pins is the tails' difference commutated with
``c1`` into ``Z_IF`` at the LO frequency. The IF offset adds the tails'
difference steered by the mean of ``s(t)`` and each pair's offset, plus the
common current through the load mismatch (``model.if_offset``). The IF offset
record was not run with the model; its figures come from the transistor
bench in doc/mismatch.rst.

Results at the sign-off corners
-------------------------------

From the CI run of 0596454 (``signoff run signoff/ophmix.toml``), with all
five analog blocks extracted and their parallel fingers merged. The
transistor gain is the model bench's own conversion, started awake, and the two-tone IIP3 is the two_tone bench at
-35 dBm a tone in the same run. The large-signal sweeps take three levels
each at a 2 ps step limit, which moved the IIP3 at tt from -8.19 to
-8.18 dBm against five levels at 0.5 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model gain (dB)
     - Transistor gain (dB)
     - Difference (dB)
     - DSB NF (dB, estimate)
     - Model IIP3 (dBm)
     - Two-tone IIP3 (dBm)
   * - tt
     - 19.06
     - 19.10
     - 0.04
     - 4.44
     - -8.2
     - -9.7
   * - ss_cold
     - 18.56
     - 18.59
     - 0.03
     - 3.81
     - -8.9
     - -13.3
   * - ss_hot
     - 18.37
     - 18.47
     - 0.10
     - 5.19
     - -6.5
     - -7.9
   * - ff_hot
     - 19.47
     - 19.54
     - 0.07
     - 4.94
     - -7.0
     - -7.1

The model's IIP3 is 1.5 dB optimistic at tt and 4.4 dB at ss_cold, where the
transistors' compression point is lowest too (-23.2 dBm against -20.3 dBm at
tt). The model cascades the LNA's and the quad's cubics, each swept alone,
so a term that neither block shows alone, or one that grows at -40 C, is
missing. It is named and brought in by the next piece of work.

The noise terms at ss_hot, the worst corner, relative to the source at the
fundamental: LNA 1.11, IF load 0.57, quad tails and bias 0.39, switches
while switching 0.17, source folded from the LO harmonics 0.08. The IF load
term is seven times the 0.08 of the hand estimate in doc/dsb_estimate.rst. A
check by hand agrees with the model: the two 600 ohm loads give about
1.5e-17 V²/Hz across the IF, and the source gives about 3.2e-17 V²/Hz there
(its noise at the pin, 2e-19 V²/Hz, times the gain squared in both
sidebands), so the load term is near 0.5. The model's figure replaces the
estimate, which still meets the limit with 2.3 dB to spare at ss_hot.

Records outside CI
------------------

``make records`` runs these at tt through ``benches/records/records.toml``,
with the LNA and quad extracted. The figures below are from those runs
(``signoff sim benches/records/records.toml band``, ``if_noise``,
``lo_mismatch --samples 100 --seed 1`` and ``two_tone --at
pin_dbm=-40,-35,-30``). They were run before the bias cell, the IF load and
the level shifter were drawn, and the two-tone before its deck started
awake, and were not run again since. The two-tone bench in CI now gives the
transistor IIP3 at every corner (the table above).

**Over the band.** The model at six RF frequencies, the LO 20 MHz below
each:

.. list-table::
   :header-rows: 1

   * - RF (GHz)
     - Gain (dB)
     - DSB NF (dB, estimate)
     - IIP3 (dBm)
   * - 0.70
     - 19.37
     - 4.76
     - -9.5
   * - 1.02
     - 19.34
     - 4.55
     - -9.3
   * - 1.52
     - 19.22
     - 4.46
     - -8.1
   * - 2.02
     - 19.06
     - 4.45
     - -8.2
   * - 2.52
     - 18.86
     - 4.48
     - -6.7
   * - 3.00
     - 18.64
     - 4.55
     - -6.5

The gain falls by 0.7 dB from 0.7 to 3 GHz, and the noise figure is
lowest near 2 GHz. Which block parameter moves each figure was not broken
down.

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

**Two tones on transistors.** The whole macro at tt with two tones at 2.02
and 2.025 GHz (``benches/two_tone.sp``, read by ``scripts/two_tone.py``):

.. list-table::
   :header-rows: 1

   * - Power a tone (dBm)
     - Fundamental at 20 MHz (dBm)
     - IM3 at 15 MHz (dBm)
     - IIP3 (dBm)
   * - -40
     - -43.4
     - -105.1
     - -9.2
   * - -35
     - -38.4
     - -89.5
     - -9.5
   * - -30
     - -33.5
     - -72.2
     - -10.7

The -35 dBm level is the one to read: at -40 dBm the products lie within
about 20 dB of the simulator's floor, and at -30 dBm the products are off
the 1:3 slope (3.5 dB/dB). Against its -9.5 dBm, the model's -8.2 dBm is
1.3 dB optimistic. The model fits each block's fundamental over amplitude
at one frequency, so it leaves out the blocks' memory, which may account for
part of the difference; the cause was not studied. Both meet the stretch
row's -15 dBm.
