Whole macro extracted
=====================

The hard macro ophmix_core holds the five drawn cells and the routed
sequencer, placed and wired at the top level by ``scripts/draw_macro.py``.
The rows of ``signoff/ophmix.toml`` simulate each analog block from its own
extraction and join the blocks through the schematic wiring of
``circuits/ophmix_core.sp``. There the sequencer is the routed netlist of the
stock flow without its wires, and the IF route to the macro edge is a 30 fF
estimate a side in the next stage of ``benches/board.sp``. The top-level
wiring is therefore left out of those figures. We run the wake-up, S11 and
LNA noise figure rows again with the whole macro extracted, at tt and at each
row's worst corner of the last CI run, so the cost of that wiring can be read
beside the leaf-cell figures.

``benches/records/macro.toml`` includes ``signoff/ophmix_core.toml``, which
lists ophmix_core alone. Every bench then simulates one flat netlist,
``build/merged/ophmix_core.spice``, which is Magic's extraction of
``build/gds/ophmix_core.gds`` with parallel MOS fingers merged and the
coupling capacitors under 0.1 fF moved to ground. It holds every block, every
top-level wire and the sequencer's standard cells with their routing, with
capacitance only. The configuration is kept out of ``signoff/`` so that CI
does not run it.

Macro testbenches
-----------------

The three decks ``benches/core_wakeup.sp``, ``benches/core_match.sp`` and
``benches/core_lna_noise.sp`` are the sign-off decks with two changes.

- The next stage is 10 kohm in parallel with 1 pF alone (``if_stage`` in
  ``benches/board.sp``, as in ``benches/core_conversion.sp``), because the
  extraction already carries the IF route. The macro's netlist holds 39.7 and 43.9 fF of wiring
  capacitance on if_p and if_n, against 31.2 and 31.8 fF in the quad's and
  the IF load's netlists together.
- The noise deck names its probes as the flat extraction does (x1/n becomes
  x1_n). signoff translates the node of the CE grounding capacitor
  (``xcore.xlna.bce`` to ``xcore.xlna_bce``) but not the noise vectors, so
  ``benches/lna_noise.sp`` on the macro stops with "no such vector" at
  ``onoise_q.xcore.xquad.xq1.qnpn13g2`` and prints no ``nf_db``. The macro
  deck subtracts ``onoise_q.xcore.xquad_xq1.qnpn13g2`` and its three partners
  instead, which the extraction keeps by name.

The wake-up is read by the same gain reader as in sign-off
(``python3 -m ophmix.gain wakeup --f-in 1.02e9 --enable 22e-9``).

The next stage hardly moves these rows. ``benches/wakeup.sp`` and
``benches/match.sp``, with the 30 fF estimate kept, were also run on the
whole macro at tt by ``signoff sim`` from a scratch copy of ``macro.toml``
that names them (not kept). They read the same wake-up (160 ns) and S11
(-17.521 dB) as the macro decks, and a settled gain 0.004 dB lower.

Results
-------

Both columns are from extracted layouts, run on one working tree. Apart from
the files that this document adds, every file that the benches read was as in
ecfcd3c, and the macro netlist was the one that its Makefile builds. The
decks then held their own copy of the next stage, which now lives in
``benches/board.sp`` as ``if_stage``, the same circuit. The
difference is the whole macro's figure less the leaf cells' figure. Each
figure names its run, and the runs are listed with their commands below.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Leaf cells extracted
     - Whole macro extracted
     - Difference
   * - Wake-up to within 1 dB, count 5 (ns)
     - tt
     - 160 (``leaf_wakeup_tt``)
     - 160 (``macro_wakeup_tt``)
     - 0
   * - Wake-up to within 1 dB, count 5 (ns)
     - ss_cold
     - 162 (``leaf_wakeup_ss_cold``)
     - 162 (``macro_wakeup_ss_cold``)
     - 0
   * - S11, 0.7 to 3 GHz (dB)
     - tt
     - -17.568 (``leaf_match_tt``)
     - -17.521 (``macro_match_tt``)
     - +0.047
   * - S11, 0.7 to 3 GHz (dB)
     - ss_hot
     - -15.105 (``leaf_match_ss_hot``)
     - -15.089 (``macro_match_ss_hot``)
     - +0.016
   * - LNA noise figure at 2 GHz (dB)
     - tt
     - 2.9864 (``leaf_lna_noise_tt``)
     - 2.9852 (``macro_lna_noise_tt``)
     - -0.0012
   * - LNA noise figure at 2 GHz (dB)
     - ss_hot
     - 3.5680 (``leaf_lna_noise_ss_hot``)
     - 3.5666 (``macro_lna_noise_ss_hot``)
     - -0.0014

The top-level wiring costs at most 0.05 dB of S11 and nothing that the
wake-up or noise rows can show. The leaf figures round to those of the last
CI run. The clamp is released slightly later in the whole macro (118.64
against 118.55 ns after enable at tt, 118.74 against 118.64 ns at ss_cold),
and its settled gain at 1.02 GHz is lower by 0.022 dB at tt and 0.028 dB at
ss_cold (19.265 and 18.836 dB). The cancellation drop that the noise decks
also print moves from 7.642 to 7.630 dB at tt.

Every run, in both columns, prints "The temperature limiting function
received NaN" once at its operating point. It was not traced.

Runs
----

Each run was one bench at one corner, two at a time on the shared 8-core
machine, whose load stood at 4 to 8 meanwhile, so a time is one run's and
not a constant. CPU is the user and system time of signoff and its ngspice.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Wall (s)
     - CPU (s)
   * - ``leaf_wakeup_tt``
     - ``signoff sim signoff/ophmix.toml wakeup --corner tt --samples 0 -j 1 --out build/work_records/leaf_wakeup_tt``
     - 197
     - 197
   * - ``leaf_wakeup_ss_cold``
     - ``signoff sim signoff/ophmix.toml wakeup --corner ss_cold --samples 0 -j 1 --out build/work_records/leaf_wakeup_ss_cold``
     - 369
     - 369
   * - ``macro_wakeup_tt``
     - ``signoff sim benches/records/macro.toml wakeup --corner tt --samples 0 -j 1 --out build/work_records/macro_wakeup_tt``
     - 255
     - 255
   * - ``macro_wakeup_ss_cold``
     - ``signoff sim benches/records/macro.toml wakeup --corner ss_cold --samples 0 -j 1 --out build/work_records/macro_wakeup_ss_cold``
     - 354
     - 354
   * - ``leaf_match_tt``
     - ``signoff sim signoff/ophmix.toml match --corner tt --samples 0 -j 1 --out build/work_records/leaf_match_tt``
     - 8.6
     - 8.7
   * - ``leaf_match_ss_hot``
     - ``signoff sim signoff/ophmix.toml match --corner ss_hot --samples 0 -j 1 --out build/work_records/leaf_match_ss_hot``
     - 9.7
     - 9.8
   * - ``macro_match_tt``
     - ``signoff sim benches/records/macro.toml match --corner tt --samples 0 -j 1 --out build/work_records/macro_match_tt``
     - 9.7
     - 10.0
   * - ``macro_match_ss_hot``
     - ``signoff sim benches/records/macro.toml match --corner ss_hot --samples 0 -j 1 --out build/work_records/macro_match_ss_hot``
     - 12.3
     - 12.6
   * - ``leaf_lna_noise_tt``
     - ``signoff sim signoff/ophmix.toml lna_noise --corner tt --samples 0 -j 1 --out build/work_records/leaf_lna_noise_tt``
     - 12.0
     - 12.1
   * - ``leaf_lna_noise_ss_hot``
     - ``signoff sim signoff/ophmix.toml lna_noise --corner ss_hot --samples 0 -j 1 --out build/work_records/leaf_lna_noise_ss_hot``
     - 13.5
     - 13.7
   * - ``macro_lna_noise_tt``
     - ``signoff sim benches/records/macro.toml lna_noise --corner tt --samples 0 -j 1 --out build/work_records/macro_lna_noise_tt``
     - 17.0
     - 17.0
   * - ``macro_lna_noise_ss_hot``
     - ``signoff sim benches/records/macro.toml lna_noise --corner ss_hot --samples 0 -j 1 --out build/work_records/macro_lna_noise_ss_hot``
     - 17.3
     - 17.6

``--samples 0`` keeps the leaf noise runs to the nominal figure, since
``signoff/ophmix.toml`` also has a row of 10 mismatch samples on
``lna_noise``. The macro configuration has no sampled row, so the option
changes nothing there. The macro noise run at tt on the netlist from before
the small coupling capacitors were moved to ground (kept in
``build/work_records/old_netlist``) read the same noise figure, 2.9852 dB,
and took 198 s.

``make records`` runs the same benches at the same corners, two corners of
one configuration in each command, into ``build/records_leaf_wakeup``,
``build/records_leaf_input``, ``build/records_macro_wakeup`` and
``build/records_macro_input``.

Not run
-------

``make records`` itself was not run, so neither were its four new commands in
that form. Its model band and two-tone records were run by their own
commands at tt and the worst corner (doc/model.rst); its IF noise and LO
mismatch records were not run again. The wake-up was not run at
ss_hot or ff_hot, nor S11 and the noise figure at ss_cold or ff_hot. No
mismatch samples were drawn on the whole macro. The macro's other rows
(conversion, power, power-down, enable pulse, bias start-up) are not in this
comparison. The macro's conversion gain has its own row in
``signoff/ophmix_core.toml``.
