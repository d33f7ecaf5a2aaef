Crossings
=========

The sign-off corners pair process, supply, temperature and passives the usual
way. The slow corners run at 1.425 V with wcs passives, and ff_hot runs at
1.575 V and 85 C with bcs passives. A real part can sit where those pairings
break, so each block's shortest testbench is also run once at four crossings
of the specification's ranges. These runs are outside CI. The HBT corner
follows the MOS process (wcs with ss, bcs with ff), because both are
transistors of the same wafer and only the passives are crossed against them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vcc (V)
     - Temperature (C)
     - res, cap
     - hbt
   * - ``ff_hot_low``
     - ff
     - 1.425
     - 85
     - bcs
     - bcs
   * - ``ss_cold_bcs``
     - ss
     - 1.425
     - -40
     - bcs
     - wcs
   * - ``ff_hot_wcs``
     - ff
     - 1.575
     - 85
     - wcs
     - bcs
   * - ``ss_hot_bcs``
     - ss
     - 1.425
     - 85
     - bcs
     - wcs

The logic supply is 1.2 V at every crossing, as at the sign-off corners. The
corners live in ``benches/crossings/crossings.toml``, which includes
``signoff/ophmix.toml`` and adds only the four corners, so the testbenches and
the locked limits are the same as in sign-off. It is kept out of
``signoff/`` so that CI does not run it.

Running
-------

``make crossings`` runs::

    signoff sim benches/crossings/crossings.toml startup bias_loop match lna_noise conversion if_offset powerdown powerdown_novdd --corner ff_hot_low,ss_cold_bcs,ff_hot_wcs,ss_hot_bcs --samples 0 -j 2 --out build/crossings
    signoff sim signoff/ophmix.toml powerdown powerdown_novdd --corner ss_cold -j 2 --out build/powerdown_cold

Every row is then judged at the four crossings in place of its own corners,
so ``conversion`` also runs at the LO swings of 0.3 and 0.8 V. The whole run
takes about 40 minutes on two cores. A ``conversion`` run takes 3.5 to
6 minutes and a ``powerdown`` run about 6.5 minutes, and the other testbenches
take seconds.

Results
-------

The figures are from the schematic, with the estimated wire loads that the
LNA and quad schematics carried before they were drawn. They were made by the
command above with the circuits of commit c4b6390.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Limit
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
     - ss_hot_bcs
   * - ptat_bias
     - start-up (ns)
     - at most 100
     - 54.2
     - 33.7
     - 45.4
     - 57.5
   * - ptat_bias
     - loop gain peak (dB)
     - at most -3
     - -9.33
     - -9.12
     - -9.42
     - -9.17
   * - lna
     - S11, 0.7 to 3 GHz (dB)
     - at most -8
     - -19.3
     - -17.4
     - -16.6
     - -17.2
   * - lna
     - noise figure at 2 GHz (dB)
     - at most 4
     - 3.44
     - 2.53
     - 3.47
     - 3.59
   * - quad, if_load
     - conversion gain, LO 0.5 V (dB)
     - at least 14
     - 19.63
     - 18.95
     - 19.55
     - 18.78
   * - quad, if_load
     - conversion gain, LO 0.3 V (dB)
     - at least 14
     - 19.20
     - 18.87
     - 19.18
     - 18.22
   * - quad, if_load
     - conversion gain, LO 0.8 V (dB)
     - at least 14
     - 19.68
     - 18.96
     - 19.60
     - 18.85
   * - quad, if_load
     - vcc minus IF common mode (mV)
     - none
     - 202
     - 118
     - 202
     - 198
   * - quad, if_load
     - LO at the IF, no mismatch (mV)
     - none
     - 0.39
     - 0.33
     - 0.20
     - 0.37
   * - level_shifter
     - power-down current (uA)
     - at most 2
     - 0.859
     - no figure
     - 0.860
     - 0.615
   * - level_shifter
     - vcc current, logic supply at 0 V (uA)
     - at most 2
     - 0.034
     - no figure
     - 0.035
     - 0.033

Every figure meets its limit. The power-down rows are the specification's at
ff_hot alone, and are shown here because ``powerdown`` is the level shifter's
testbench. With the logic supply at 0 V both shifters read asleep at every
crossing that ran (``en`` and ``clamp_off`` under 0.1 uV).

The IF common mode sits 200 mV under vcc at 85 C, because the tail current is
PTAT and the IF load tracks the bias resistor, so the drop follows temperature
alone. With vcc at 1.425 V that leaves the IF at 1.22 V, 20 mV over the 1.2 V
that the headroom budget asks for (Ophmix architecture, section Budgets).
Mismatch spreads the drop by 8.6 % (sigma) at tt. If the spread is the same at
85 C, the budget is not held at 3 sigma in the hot corners at 1.425 V. No row
covers it.

The conversion runs also show the level shifters awake at every crossing,
since the gain only appears once the clamp is released.

Power-down at -40 C
-------------------

The power-down bench was first one deck of two macros, one asleep with both
supplies up and one with the logic supply at 0 V, and its operating point
failed at -40 C. It is now two decks of one macro each, ``powerdown`` and
``powerdown_novdd``, and both converge at every corner and crossing. The
figures below are from ``make crossings`` (its two commands for these
benches alone), with all five analog blocks extracted finger by finger
(before their parallel fingers were merged) and the sequencer as its routed
netlist. The table above, from the older deck, ran on the
schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
     - ss_hot_bcs
   * - power-down current (uA)
     - at most 2
     - 0.609
     - 0.892
     - 0.609
     - 0.893
     - 0.616
   * - vcc current, logic supply at 0 V (uA)
     - at most 2
     - 0.0096
     - 0.0270
     - 0.0095
     - 0.0275
     - 0.0254

With the logic supply at 0 V both shifters read asleep everywhere (``en``
and ``clamp_off`` within 2 uV of ground). The power-down current is almost
all the sequencer's clock gate on the logic supply, so it follows the logic
process and temperature and not the passives.
