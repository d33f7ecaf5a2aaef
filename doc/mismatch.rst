Mismatch
========

The IF is differential, so a matched quad and IF load give no DC offset and
almost no LO at the IF pins. Each IF side takes one collector of each pair
into its own 600 ohm rppd load, and the LO currents of the two pairs cancel
there. Mismatch of the loads, the tail sinks and the switches breaks that
balance. The result is a DC offset between ``if_p`` and ``if_n`` and a 2 GHz
residue. Both are untrimmed. The LNA's noise figure depends on matching too,
because cancellation needs equal CB and CE output currents. We check all
three with the PDK's mismatch models, drawn at the typical corner. The
figures of 100 and 20 samples below are from all five analog blocks
extracted, with their alike parallel fingers merged; the figures of 10
samples before them are from the schematic, with estimated wire loads.

Offset testbench
----------------

``benches/if_offset.sp`` wires the blocks as ``ophmix_core`` does, except for
the sequencer. Its two outputs are static in this measurement (bias on, clamp
released), so they are held at the logic level through 1 kohm. The level
shifters, the bias cell and the clamp's own gate drive are all there. Because
the logic is left out and the run starts from the awake operating point, a
sample takes about 6 s, against minutes for a whole-macro transient. The LO
runs at 2 GHz and 0.5 V through ``lo_drive``, the RF source sits at 0 V
through ``rf_board``, and ``if_next`` loads the IF.

The deck reads the mean of ``v(if_p) - v(if_n)`` over the forty LO periods
from 20 to 40 ns, once the start of the LO has settled. It also reads the
2 GHz amplitude of the same difference over the same window.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``offset_mv``
     - IF DC offset, differential mean over whole LO periods
   * - ``lo_feedthrough_mv``, ``lo_feedthrough_dbv``
     - 2 GHz peak amplitude of the IF difference
   * - ``if_common_drop_mv``
     - vcc minus the IF common mode, about 160 mV when the quad is biased
   * - ``clamp_off_v``
     - clamp gate at the end of the run, at vcc when released

A sleeping quad or a closed clamp would also read a small offset. The deck
prints no offset or feedthrough when ``if_common_drop_mv`` is under 100 mV or
``clamp_off_v`` is more than 0.1 V under vcc, so the rows fail then.

Without mismatch the offset is 6 uV at tt and the LO residue is 0.26 mV
(-71.7 dBV). The offset left after 20 ns is a settling tail, and it falls to
0.1 uV by 60 ns.

Rows
----

The offset and LO rows are stretch rows of the project's own. Each is the
sigma of 10 samples at tt. The bounds are stated against the IF's linear
range. Each side carries 0.3 mA of DC in about 540 ohm (the load in parallel
with half the next stage), so the differential IF can swing about 0.32 V peak
before one side runs out of current.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Bound on sigma
     - Reason
   * - ``if_offset_mismatch``
     - ``if_offset.offset_mv``
     - 10 mV
     - 3 sigma (30 mV) costs at most 1 dB of the IF range
   * - ``lo_feedthrough_mismatch``
     - ``if_offset.lo_feedthrough_mv``
     - 0.3 mV
     - 3 sigma (0.9 mV) stays 50 dB under the IF range
   * - ``lna_nf_mismatch``
     - ``lna_noise.nf_db``
     - every sample at most 4 dB
     - the specification's LNA noise figure row

With the default draw of 10 samples, ``signoff sim signoff/ophmix.toml
if_offset --corner tt --samples 10`` gave an offset sigma of 3.60 mV and an LO
sigma of 0.029 mV.

Results of 100 samples
----------------------

``make mismatch`` runs 100 samples of both benches at tt with a fixed seed::

    signoff sim signoff/ophmix.toml lna_noise if_offset --corner tt --samples 100 --seed 1 -j 2 --out build/mismatch

It takes about 15 minutes on two cores. The per-sample figures are in each
sample's ``run.log`` under ``build/mismatch/spec``. The figures below were
made with the circuits of commit 1f49fc1, all five analog blocks extracted
with their parallel fingers merged, by the same command at ``-j 4``. The
kit's MOS models scale the threshold and mobility mismatch of a merged
device by 1/sqrt(m w l), the spread of its fingers' sum, but draw its 3 nm
width and length mismatch once for the whole device, so these figures
overstate that small term a little (doc/bench_times.rst, Merged fingers).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Mean
     - Sigma
     - Least
     - Greatest
     - Within the limit
   * - LNA noise figure (dB)
     - at most 4
     - 3.03
     - 0.074
     - 2.86
     - 3.21
     - 100 of 100
   * - IF offset (mV)
     - sigma at most 10
     - -0.74
     - 4.96
     - -12.05
     - 12.30
     - 100 of 100 within 30 mV
   * - LO at the IF (mV)
     - sigma at most 0.3
     - 0.25
     - 0.052
     - 0.17
     - 0.43
     - 100 of 100 under 0.9 mV
   * - IF common-mode drop (mV)
     - none
     - 171.0
     - 9.0
     - 146.7
     - 194.0
     -

The worst noise figure (3.21 dB) leaves 0.8 dB to the limit, and the mean
plus three sigma is 3.25 dB. The worst LO sample is -67.4 dBV. The sigmas are
taken with n - 1 in the denominator, as signoff takes them.

The IF common-mode drop follows the quad's tail current. Its spread is
5.3 % (sigma), more than the offset's 2.9 % of the same 171 mV, so most of
it is common to both sides. It comes from the shared tail mirror and the
bias cell, not from the loads. It moves the IF DC level by up to 25 mV, well
inside the quad's headroom, but the datasheet should state it beside the
offset.

Bias over mismatch
------------------

The kit draws the npn13G2's emitter-area mismatch once per instance, 10 %
one sigma whatever its Nx, so a current ratio between two single instances
spreads by 14 %, however large they are. Every ratio that sets a bias
current is therefore built from unit instances on each side, drawn
interleaved and symmetric about a common centre:

.. list-table::
   :header-rows: 1

   * - Ratio
     - Units
     - Sigma of the ratio
   * - CB against its replica
     - ten Nx 1 against three Nx 1 at 52 uA each
     - 6.6 %
   * - CE against its replica
     - five Nx 6 against four Nx 1 at 17 uA each
     - 6.7 %
   * - delta-Vbe core, 8:1
     - sixteen Nx 1 against two Nx 1
     - 7.5 %, which moves every output by 3.6 %

The first cut had single instances in all three, and 30 samples at ss_hot
gave a CB current sigma of 15 %. The cost is 104 uA more on ``ib_cb`` for
the two extra replica units and 16 uA more on ``ib_ce``, and 23 fF more
wiring on ``rf_in`` inside the LNA (17.1 fF before, 24.8 fF now).

``make mismatch`` draws the CB current, the match and the conversion gain
over 30 samples at ss_hot, where the match has least margin, with the rows
of benches/records/records.toml::

    signoff sim benches/records/records.toml conversion match --corner ss_hot --samples 30 --seed 11 -j 2 --out build/mismatch_input

Every one of the 30 samples was simulated. The figures below are from the
circuits of commit 1f49fc1, all five analog blocks extracted, run at
``-j 4``. The CB current is read at the operating point as the current
returned through the choke.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
     - Mean
     - Sigma
     - Least
     - Greatest
     - Result
   * - CB current (mA)
     - sigma at most 9 % of the mean
     - 0.556
     - 0.047 (8.5 %)
     - 0.473
     - 0.656
     - met
   * - worst S11, 0.7 to 3 GHz (dB)
     - mean plus three sigma at most -10
     - -15.01
     - 1.08
     - -17.08
     - -12.76
     - met, -11.76
   * - conversion gain (dB)
     - at least 14
     - 18.57
     - 0.43
     - 17.60
     - 19.44
     - every sample

The ratio of the CB current to ``ib_cb`` spreads by 7.6 % over these
samples, and ``ib_cb`` itself by 3.4 %, close to the 6.6 % and 3.6 % that
the unit counts predict. The first cut's gain spread of 16.9 to 19.6 dB
came from the same single-instance ratios.

Compression point over mismatch
-------------------------------

The compression point moves with the tails and the LNA currents. It is
lowest at ss_cold, and the quad's headroom is least at ss_hot, so ``make
mismatch`` draws 20 samples at both::

    signoff sim benches/records/records.toml compression --samples 20 --seed 11 -j 2 --out build/mismatch_compression

The row p1db_spread holds the mean minus three sigma at each corner to the
-24.6 dBm of the compression row, and p1db_mismatch holds every sample at
ss_hot to it. The figures are from the circuits of commit 1f49fc1, all five
analog blocks extracted, run at ``-j 4`` (92 CPU minutes).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Nominal
     - Mean
     - Sigma
     - Least
     - Greatest
     - Mean minus three sigma
   * - input 1 dB compression point (dBm)
     - ss_cold
     - -22.56
     - -22.50
     - 0.46
     - -23.47
     - -21.56
     - -23.87
   * - input 1 dB compression point (dBm)
     - ss_hot
     - -18.12
     - -18.08
     - 0.34
     - -18.76
     - -17.44
     - -19.10
   * - small-signal gain (dB)
     - ss_cold
     - 18.51
     - 18.51
     - 0.46
     - 17.60
     - 19.47
     -
   * - IF common mode, small signal (V)
     - ss_hot
     - 1.218
     - 1.216
     - 0.010
     - 1.198
     - 1.232
     -

At ss_cold the mean minus three sigma (-23.87 dBm) leaves 0.7 dB to the row,
and the datasheet's minimum compression point is taken from it. The quad's
tail reference is 32 uA (tails of 0.32 mA), the nearest whole count of the
bias mirror's 8 um fingers to 30 uA, which raised the nominal compression
point at ss_cold from -23.2 to -22.6 dBm. The same 7 % more tail current
lowers the IF common mode at ss_hot by 10 mV, and two samples of 20 sit at
1.198 and 1.199 V, up to 2.3 mV under the 1.2 V that the quad's headroom plan
asks for. Their compression points (-17.44 and -18.02 dBm) are among the
highest at ss_hot, so the headroom is not what limits them.

With the low-gain devices drawn
-------------------------------

The low-gain mode adds about 100 fF to rf_in in high gain, so the input's
spread was drawn again with them in place: ``signoff sim
benches/records/records.toml match --corner ss_hot --samples 30 --seed 11``
on the circuits of 794d913, all five blocks extracted, gain_low low. Every
sample was simulated.

.. list-table::
   :header-rows: 1

   * - Figure, 30 samples at ss_hot
     - Bound
     - Result
   * - CB current, sigma over mean
     - at most 9 %
     - 6.2 % (0.49 to 0.63 mA)
   * - Worst S11, mean plus three sigma
     - at most -10 dB
     - -11.8 dB (samples from -14.5 to -12.4 dB)
   * - rf_in shunt capacitance at 3 GHz
     - 
     - 0.383 to 0.439 pF
   * - Worst S11 with gain_low high
     - 
     - -13.0 to -12.5 dB

The capacitance spreads with the CB current, because most of it is the CB
units' own base-emitter charge. The CB current's spread is smaller than in
the run of 1f49fc1 (8.5 %) on the same seed, whose draw covered a netlist
with fewer devices. The conversion gain and the compression point were not
drawn again.
