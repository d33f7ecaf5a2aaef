DSB noise estimate before the quad was drawn
============================================

The mixer's DSB noise figure at 20 MHz IF was estimated by hand at ss_hot
from .noise contributions, before the quad was drawn, to see whether the
quad or the IF load had to be resized first. The estimate is 4.4 dB against
the 6.5 dB that the budget allows and the specification's 7.5 dB, so both
were drawn at the sizes of the first cut. It is an estimate from .noise on
the schematic (with estimated wire loads), not a periodic noise analysis,
which ngspice lacks. The model's dsb_nf row has since replaced it
(doc/model.rst): the model gives 5.2 dB at ss_hot on the extracted LNA and
quad, because this estimate's IF load term (0.080 below) is about seven times
too low. The decision not to resize before drawing still holds, with 2.3 dB
left to the limit.

How it was made
---------------

All runs were at ss_hot on the schematic, from the lna_noise deck that
``signoff sim signoff/ophmix.toml lna_noise --corner ss_hot`` writes, with
its analyses replaced in a scratch copy (not committed):

- ``.noise`` at 2, 6 and 10 GHz with the output at the quad emitters,
  v(ep, en), so that the LNA, tail and source noise are seen as the quad
  sees them, with the LO held static;
- ``.noise`` at 20 MHz at the IF pins, for the IF load and for the switches
  biased at the crossover;
- ``.ac`` at 2.02 GHz for the emitter voltage over the RF pin voltage
  (3.29);
- a 25 ns transient with the LO running, for the differential LO at the
  switch bases (0.51 V peak to peak).

The conversion gain at ss_hot (18.68 dB, ``signoff sim signoff/ophmix.toml
conversion --corner ss_hot``) over the emitter gain gives 2.61 V of IF per
volt across the emitters. Each RF contribution is taken in both sidebands
of the LO fundamental and folded from the odd LO harmonics with the
square-wave weights 1/n², and the source noise counts as signal at the
fundamental alone. The switches' noise at the IF is scaled by the time they
spend switching, the mean of sech⁴ of half the base voltage over Vt (0.021).
Their noise at the emitters, which a static LO shows, reaches the IF through
the LNA's 870 ohm load instead of the pair's 1/gm, so it is scaled down by
(gm R)² (about 70).

.. list-table:: Contributions to F at ss_hot, relative to the source
   :header-rows: 1
   :widths: 60 20

   * - Source
     - F term
   * - source at the fundamental
     - 1.000
   * - LNA devices and loads
     - 0.974
   * - quad tails
     - 0.357
   * - bias, base feeds and choke
     - 0.007
   * - folded from 3 LO and 5 LO (source included)
     - 0.224
   * - folded from 7 LO up, bounded by the 10 GHz level
     - 0.092
   * - switches, through the LNA load
     - 0.025
   * - switches while switching, at the IF
     - 0.001
   * - IF load resistors
     - 0.080
   * - next stage's 10 kohm
     - 0.001
   * - **total F (NF)**
     - **2.76 (4.4 dB)**

Left out: flicker noise (the tails' is common mode in each pair and the
switches' corner lies far below 20 MHz), the LO source's noise, correlation
between the two sidebands, and any noise of the switching transients beyond
the time weighting above. The static lna_noise figure with the switches
left in (5.6 dB at ss_hot) is not a mixer noise figure, because a static LO
holds all four switches at their noisiest point.
