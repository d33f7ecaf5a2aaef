Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
working from the requirements and the plan alone. Each row below is a failing
case that was shown by hand against the plan, the fix taken, and the bench or
later work that covers it now. A second review of the plan added the last
three rows. Nothing in this table eases a limit of the specification.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - CE base resistance. One Nx = 10 device has rb + re of 14 to 18 ohm,
       which gives an LNA noise figure of 4.2 to 4.5 dB at ss_hot.
     - high
     - The CE stage is three repeated Nx = 10 devices (no m=), with a
       2.4 pF coupling capacitor. It is now five Nx = 6 devices, for the
       bias over mismatch (last section).
     - lna_noise (``nf_db``) at every corner on the extracted LNA. The
       first cut printed the CE rb + re from the operating point (5.2 ohm
       at ss_hot). Extraction merges the three parallel CE devices and
       renames them, so that probe was dropped when the LNA was drawn.
   * - Noise at 85 C. Every uncancelled source runs at 358 K against the
       290 K source, so the old noise budget had no margin at ss_hot.
     - high
     - Budget restated at ss_hot. The tail noise conductance is held near
       2 mS by running the tails at a Vov near 0.2 V.
     - lna_noise at every corner, with the source resistor held at 290 K.
       The model's noise table per corner is later work.
   * - CB bias set by the off-chip DC return. A lossy choke and a DC-open
       source drop the CB current to 0.31 mA and S11 to -7.3 dB.
     - medium
     - The choke is modelled as 68 nH with 0.5 ohm DC and a parallel loss
       for Q = 20 at 2 GHz, and the benches feed rf_in through a DC block.
     - match at every corner prints ``cb_current_ma`` beside ``s11_db``.
   * - Power-down with ref_clk running. An ungated synchroniser and the
       clock gate cost about 2.4 uA, above the 2 uA row.
     - high
     - Every flop sits behind a hand-placed clock gate driven by enable and
       rst_n, with nothing on ref_clk ahead of it.
     - powerdown at ff_hot, with the routed sequencer at transistor level
       and ref_clk running (0.89 uA).
   * - Wake-up timing. A two-flop synchroniser, five counted edges and a
       registered decode release the clamp at 160 ns, so the row reads
       250 ns.
     - high
     - The release flop changes on the (count + 1)th gated edge after
       enable, with no decode after it.
     - wakeup at every corner (enable 2 ns after a ref_clk edge) prints
       ``ready_after_enable_ns``. The sequencer testbench that checks the
       release edge for every count is later work.
   * - A short low pulse on enable collapses the bias while the clamp stays
       released and ready stays high.
     - medium
     - enable low or rst_n low clears the synchroniser, the counter and the
       release flop asynchronously.
     - Sequencer testbench case with a pulse shorter than one clock, and a
       transistor run of it: later work.
   * - Level shifter with the logic supply absent can come up with bias_en
       high and draw about 2 mA.
     - medium
     - Each channel has a weak leaker that defines the asleep state without
       vdd.
     - powerdown at ff_hot runs a second macro with vdd at 0 V and vcc
       ramped up, and prints ``novdd_current_ua``.
   * - Counts of 0 to 2 release the clamp before the bias settles, and a
       count of 0 lets a possibly metastable flop drive the release.
     - low
     - Counts below 2 are treated as 2.
     - logic: the sequencer testbench runs every count from 0 to 15 on the
       RTL and the routed netlist.
   * - A buffer that the flow adds on ref_clk ahead of the clock gate toggles
       through sleep and costs about 1.2 uA, unseen by a powerdown bench
       that uses the synthesised netlist.
     - high
     - The power, powerdown and wakeup benches use the routed netlist of the
       stock flow, and the flow script fails when ref_clk reaches anything
       but the clock gate's clock pin.
     - flow in CI. A buffer forced onto ref_clk after the clock tree was
       refused by the script.
   * - The LNA noise bench charges the quad switches' own shot noise to the
       LNA, about 0.6 in F - 1 at ss_hot.
     - medium
     - lna_noise subtracts the four switches' contributions, as .noise lists
       them, before it computes ``nf_db``. The tail noise stays in. The
       switching noise belongs to the DSB figure.
     - lna_noise prints ``nf_db`` and ``nf_with_switches_db``.
   * - The LO drive level was not defined, although the quad's headroom
       depends on it.
     - medium
     - The LO swing at the macro pins is defined in the port table and used
       by every bench.
     - conversion at the lowest and highest LO swing, rows of the project's
       own.

Review of the first cut
-----------------------

The landed first cut was reviewed in the same way: its blocks, benches,
sequencer and gain extractor were read, CI was run on a clean clone, and the
conversion and wake-up waveforms were read at each corner. Four cases were
found.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The wake-up read used IF windows aligned to enable, so every corner
       read exactly 200 ns against the 200 ns limit while the clamp
       released at 118.5 ns. A release 1 ns or 30 ns after a window edge
       read the same, so the figure showed no margin.
     - medium
     - The extractor reads the gain over one IF period slid along the
       record in 1 ns steps and reports the end of the earliest window from
       which every later one is within 1 dB of the final gain. The
       enable-aligned window gains are printed beside it.
     - Extractor tests with a step at a known time, the step moved 10 ns
       later, a record that never settles and one settled only in its last
       window. wakeup at every corner in CI (159 ns at tt with the clamp
       released at 118.5 ns).
   * - The README's two commands needed a third (``make all``) first, and
       ``make test`` failed on a fresh machine without numpy and scipy.
       CI ran its own pytest line instead of the README's command.
     - low
     - ``make typical`` and ``make test`` each build what they need,
       including build/venv from requirements.txt. .ci/run calls
       ``make test``.
     - .ci/run on a clean clone with an empty HOME.
   * - lna_noise reads 4.76 dB at tt with the switches' noise left in, so
       the mixer's DSB noise could have been over its budget with the quad
       already drawn.
     - medium
     - A hand estimate of the DSB noise figure at ss_hot from .noise
       contributions was made before the quad was drawn: 4.4 dB against a
       6.5 dB budget, so nothing was resized (:doc:`dsb_estimate`).
     - The estimate now, the model's dsb_nf row later.
   * - conversion and wakeup take about 4 and 5.5 minutes a corner on the
       schematic, and extraction, two drawn-block configurations and the
       model would push CI past 30 minutes.
     - low
     - Each bench's time per corner is recorded from the sign-off run logs
       (:doc:`bench_times`). No transient was shortened.
     - CI on a clean clone on 8 cores, timed.

Cases found while the model, the sequencer's testbench and its flow were built
------------------------------------------------------------------------------

These were found by the model, the testbenches and the flow themselves, or in
reading their first runs, and are kept here with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The hand estimate of the DSB noise figure took the IF load's noise at
       0.08 of the source's, while the source's own noise at the IF (its pin
       noise times the gain squared in both sidebands) puts it near 0.5.
     - medium
     - The model's dsb_nf replaces the estimate: 5.2 dB at ss_hot against
       the 7.5 dB limit, so the quad and IF load stay as drawn
       (:doc:`model`).
     - model at every corner in CI.
   * - An enable pulse that did nothing would still pass a wake-up read after
       it, because the gain after enable's return is then settled from the
       first window.
     - medium
     - The enable pulse bench prints ready_fell and clamp_closed beside its
       wake-up time, and each has a row of its own.
     - enable_pulse at ss_cold in CI (159 ns). A run at ss_hot gave 159 ns too.
   * - Icarus 13 cannot compile the kit's cell models as shipped (an
       ``ifnone`` with an edge-sensitive path), and without ``-gspecify``
       the gate runs are zero-delay.
     - low
     - The logic bench compiles a copy of the cell models without the bare
       ``ifnone`` lines. The gate run checks the routed netlist's function,
       and the flow's slack at the slow and fast corners covers its timing.
     - logic and flow in CI.
   * - In RTL simulation the flops clear only on a falling edge of enable or
       rst_n, so inputs held low from time zero leave them unknown. The gate
       netlist's flops clear on the level, as silicon does.
     - low
     - None in the design. Both testbenches hold their inputs unknown until
       1 ns, as at power-up.
     - logic_reset on the RTL and the routed netlist.
   * - A buffer on ref_clk ahead of the clock gate (port buffering or the
       clock tree) would toggle asleep and raise the power-down current.
     - medium
     - The flow does not buffer ports, and the tree builder leaves ref_clk,
       which has one sink. The flow script fails when the routed ref_clk
       reaches anything but the clock gate's CLK pin, and a buffer forced on
       ref_clk after the tree was refused.
     - flow in CI, and the power, powerdown and wakeup benches on the routed
       netlist.

Review of the drawn core, and of the plan for the drawn cells
-------------------------------------------------------------

The landed drawn core and model were read again and CI was run on a clean
clone, and the plan for drawing the remaining cells was read by a reviewer
with no part in it. Rows 13 to 16 come from the first, and the last four
rows (the start-up fault, the compression limit, the macro's CI cost and its
supply drop) from the second.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Every conversion-type run (conversion at four corners and two LO
       swings, the model's own conversion, the quad alone) woke the whole
       macro through the transistor-level sequencer and read the IF after
       180 ns, at 7 to 15 minutes a run, so CI took 171 to 245 CPU minutes.
     - high
     - The steady-state benches (conversion, the model's conversion,
       compression, two_tone, lo_leakage, if_offset) instantiate
       ``awake_core``, the blocks wired as ophmix_core wires them with the
       two level shifters' inputs held at the logic supply and no
       sequencer. They read whole IF periods from 20 ns. The sequencer
       stays in wakeup, enable_pulse, power and powerdown, and wakeup
       prints the final gain at every corner.
     - Each moved figure before and after at every corner in
       :doc:`bench_times`: within 0.02 dB where the old deck had settled,
       and within 0.01 dB of the old deck's second window where it had not.
       CI prints each configuration's wall and CPU time.
   * - powerdown held two macros in one deck, whose joint operating point
       failed at -40 C, so the power-down current had no figure there.
     - low
     - One macro a deck: powerdown with both supplies up and
       powerdown_novdd with the logic supply at 0 V and vcc ramped from
       0 V. Both decks also lost the LO source's 2 GHz breakpoints.
     - Both decks at ff_hot in CI, and at ss_cold and the four crossings
       outside CI (:doc:`crossings`).
   * - Linearity was judged only at tt and only by the model, so a corner
       that compresses first would show in no row.
     - medium
     - A transistor compression bench at every corner with a row of the
       project's own (p1db, at least -24.6 dBm), and the transistor
       two-tone at every corner as a stretch row.
     - compression and two_tone at every corner in CI; 20 mismatch samples
       of compression at ss_hot outside CI (:doc:`mismatch`). The model's
       IIP3 is within 1 dB of the two-tone at every corner once the blocks
       are fitted as phasors, so that the quad's AM-PM enters the cascade
       (:doc:`model`, model and two_tone at every corner in CI).
   * - The LO reaching the RF port was not measured, and the even harmonics
       are common mode at the quad emitters, so they do not cancel.
     - medium
     - A bench of the LO's first three harmonics at the RF port, as power
       into the 50 ohm source, with a row of the project's own at 0.5 and
       0.8 V of LO (at most -47 dBm).
     - lo_leakage at every corner and both swings in CI, each harmonic in
       the datasheet.
   * - Once the bias cell is drawn, a start-up fault that patches only the
       schematic either leaves the extracted kick device unchanged or
       breaks LVS, so it would not be caught.
     - medium
     - The patch changes the layout script the same way, and the fault
       rebuilds the bias cell. The drawn kick gate grows into free space,
       so the patched cell stays DRC and LVS clean.
     - The fault in signoff/ptat_bias.toml, which fails bias_startup at
       every corner on the extracted cell.
   * - A compression limit of -25 dBm is looser than the IIP3 bound that it
       stands for, because a cubic with its compression point at -24.9 dBm
       has an IIP3 of -15.26 dBm.
     - low
     - The row's limit is -24.6 dBm, 9.64 dB under -15 dBm.
     - compression at every corner in CI.
   * - The macro's conversion at four corners, woken through the
       transistor-level sequencer, would cost about 35 CPU minutes and take
       CI past its 120.
     - high
     - The macro's conversion bench holds enable high from the operating
       point with a count of 2, so the bias is awake at once and only the
       clamp waits for the sequencer, released about 61 ns into the run.
       The macro's extraction moves its wiring capacitors under 0.1 fF
       between two nets to ground, which the sequencer's cells give it by
       the thousand.
     - conversion_gain in signoff/ophmix_core.toml at every corner on the
       whole macro extracted, which prints the release time and ready at
       the end; CPU time per configuration printed by .ci/run
       (:doc:`bench_times`).
   * - Extraction gives capacitance only, so a supply rail ten times over its
       budget would pull the IF under its 1.2 V floor at ss_hot with every
       row passing.
     - low
     - Each cell takes vcc and gnd from the nearest pin of the net on wide
       metal and large via arrays, with a drop of at most 5 mV at 2.5 mA
       (2 ohm) from the edge, computed from the drawn squares and cut counts
       at the kit's high-corner sheet and via resistances.
     - The drop table printed by scripts/draw_macro.py under ``make
       layout``, in the README's layout section.

Review of the drawn cells and the sign-off within two cores
-----------------------------------------------------------

The landed drawn cells were read again, CI was run on a clean clone with an
empty HOME, ``make typical`` was run on a fresh clone, a new draw of
mismatch samples was simulated at the slow corners, and the project's
readers were fed bad input. The first four rows come from that review and
the last from the readers.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - One of 30 mismatch samples of the conversion at ss_hot failed its
       operating point in a dummy npn13G2 of the bias cell with every
       terminal on gnd, whose self-heating network takes NaN at zero
       current. Every extracted cell holds such dummies.
     - high
     - Every npn13G2 with all four terminals on one net gets selft=0 in the
       netlist that the rows simulate (scripts/merge_fingers.py), and every
       working device stays as extracted. The dummies stay in the netlist,
       so no other device's draw moves. LVS still judges the GDS.
     - tests/test_merge_fingers.py (the step on hand-written netlists, and a
       kit-model mirror between dummies whose operating point is the same
       with and without it); ``make mismatch``, conversion and match over 30
       samples at ss_hot, every sample simulated (:doc:`mismatch`).
   * - Over those 30 samples the CB current spread by 15 % (sigma) and S11's
       mean plus three sigma reached -8.6 dB. The CB and its replica, like
       the core's 1x and 8x devices, were single instances, and the kit draws
       one 10 % area factor per instance whatever its Nx.
     - high
     - The CB is ten Nx 1 units against three replica units at 52 uA each,
       the CE replica four Nx 1 units between five Nx 6 CE devices, the core
       two Nx 1 units against sixteen, each drawn interleaved and symmetric.
       The bias line grows by 120 uA and rf_in by 8 fF of wiring.
     - ``make mismatch``, rows cb_current_spread and s11_spread of
       benches/records/records.toml: 8.5 % and -11.8 dB at ss_hot, commit
       1f49fc1 (:doc:`mismatch`).
   * - Compression at ss_cold over 12 samples spread to -24.1 dBm, and its
       mean minus three sigma fell under the -24.6 dBm of the compression
       row. Mismatch compression had been run only at ss_hot.
     - medium
     - The bias over mismatch above, and tails of 0.32 mA. ``make
       mismatch`` draws 20 samples at ss_cold beside ss_hot, and the
       datasheet's minimum compression point comes from ss_cold.
     - ``make mismatch``, row p1db_spread: -23.87 dBm at ss_cold, commit
       1f49fc1 (:doc:`mismatch`).
   * - ``make typical`` printed nothing for the 7 minutes of its
       simulations and then every figure at once.
     - low
     - scripts/typical.py runs the benches four at a time and prints each
       one's figures as it ends, with the count left.
     - tests/test_typical.py; ``make typical`` on a fresh clone.
   * - The conversion reader, told 2.5 GHz on a record whose RF tone is at
       2.02 GHz, read a gain of 67.6 dB and exited 0, so a deck whose RF
       frequency moved away from its post command would pass.
     - medium
     - Each half of the window must hold the tone within 60 dB of its
       port's level at both ports, and the halves must agree within 10 dB.
       A tone 40 dB under a blocker still reads.
     - tests/test_gain.py (wrong input and output frequency, a dead IF, a
       tone 40 dB under a blocker, halves 20 dB apart) and
       tests/test_cli.py (exit status and message).

Review of the plan for the low-gain mode
----------------------------------------

The plan for a low-gain mode for strong signals was read by a reviewer with no
part in it, against the specification and the landed circuits, looking for
faults at the limits, at mode changes and between the budgets. Nothing was
simulated in the review. Four cases were found, and the mode was built with
their fixes. The runs named are the CI run of 794d913 (``signoff run
signoff/ophmix.toml``, every analog block extracted) and the records named.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - A mode that lowers the CB's gm through its bias and holds 50 ohm with
       a shunt meets the gain step and the low-gain S11, but still
       compresses near -20 dBm at ss_cold. The quad's tails clip first, and a
       CB whose gm falls with its bias keeps a clip voltage of about Vt.
     - high
     - Low gain uses a degenerated CB and CE of their own, each about
       185 ohm at 0.78 mA, so the RF current into each pair per volt at the
       pin falls to 0.32 of high gain's at ss_cold and ss_hot, and the CB
       branch clips near an estimated 100 mV. Each is biased by a replica
       unit that carries its emitter resistor.
     - Rows pair_current_ratio (every corner) and p1db_low; the compression bench prints
       each mode's CB current and each pair's RF current at -15 dBm.
   * - With the CE taken out, the IF loads' and tails' noise is referred
       through the CB side alone at the lower gain, and the low-gain noise
       figure reaches about 13 dB with nothing left.
     - high
     - The CE stays in, degenerated and balanced against the CB branch, with
       its own replica.
     - Row lna_nf_low at every corner (worst at ff_hot).
   * - The input's capacitance budget was 0.6 pF, but over mismatch S11's
       mean plus three sigma reaches -10 dB near 0.42 pF, and a low-gain
       switch in the RF path would use more than all of it.
     - high
     - The low-gain devices are selected at their bias feeds by steering
       switches, with no switch in series with rf_in, bce or an emitter, and
       the shunt's switch sits at its ground end. rf_in is held to 0.42 pF at
       3 GHz in high gain. Fewer, denser low-gain units keep their share near
       65 fF in the schematic.
     - Row rf_in_capacitance at every corner; 30 mismatch samples of the
       match at ss_hot with the low-gain devices drawn (:doc:`mismatch`).
   * - The mode's rows as first written would have added about 40 CPU
       minutes to CI, and the benches could not read them: compression
       stopped at -16 dBm, and low-gain IM3 at -35 dBm a tone lands near
       -107 dBm at the IF.
     - medium
     - p1db_low at ss_cold and tt, the fault on a tt-only gain_step_typical
       row, both modes' power in one record, compression to -9 dBm. The
       low-gain IIP3 at -28 dBm a tone with its slope checked against
       -24 dBm, the blocking record and the model's low-gain agreement run
       under ``make records``.
     - The CPU time per configuration that .ci/run prints
       (:doc:`bench_times`).
