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

It takes about 10 minutes on two cores. The per-sample figures are in each
sample's ``run.log`` under ``build/mismatch/spec``. The figures below were
made with the circuits of commit 0596454, all five analog blocks extracted
with their parallel fingers merged, by the same command at ``-j 6``. The
kit's MOS models scale the threshold and mobility mismatch of a merged
device by 1/sqrt(m w l), the spread of its fingers' sum, but draw its 3 nm
width and length mismatch once for the whole device, so these figures
overstate that small term a little (doc/bench_times.rst, Merged fingers).
The run of c4b6390 before them, on the schematics with estimated wire
loads, gave a noise figure of 3.07 dB mean and 3.32 dB worst, an offset
sigma of 3.60 mV and an LO sigma of 0.051 mV.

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
     - 2.99
     - 0.092
     - 2.82
     - 3.27
     - 100 of 100
   * - IF offset (mV)
     - sigma at most 10
     - -1.35
     - 4.77
     - -10.39
     - 10.27
     - 100 of 100 within 30 mV
   * - LO at the IF (mV)
     - sigma at most 0.3
     - 0.28
     - 0.055
     - 0.19
     - 0.46
     - 100 of 100 under 0.9 mV
   * - IF common-mode drop (mV)
     - none
     - 162.4
     - 11.4
     - 127.8
     - 188.4
     -

The worst noise figure (3.27 dB) leaves 0.7 dB to the limit, and the mean
plus three sigma is 3.26 dB. The worst LO sample is -66.7 dBV. The sigmas are
taken with n - 1 in the denominator, as signoff takes them.

The IF common-mode drop follows the quad's tail current. Its spread is
7.0 % (sigma), more than twice the offset's 2.9 % of the same 162 mV, so
most of it is common to both sides. It comes from the shared tail mirror and
the bias cell, not from the loads. It moves the IF DC level by up to 35 mV,
well inside the quad's headroom, but the datasheet should state it beside the offset.

Compression point over mismatch at ss_hot
-----------------------------------------

The IF common mode spreads with the tail current, and at 85 C and 1.425 V it
sits only about 30 mV over the 1.2 V that the quad's headroom asks for, so
the compression point was drawn over mismatch there too. ``make mismatch``
runs::

    signoff sim benches/records/records.toml compression --samples 20 --seed 1 -j 2 --out build/mismatch_compression

with all five analog blocks extracted and their parallel fingers merged
(commit 0596454, run at ``-j 6``). The row p1db_mismatch in the records
configuration holds every sample to the -24.6 dBm of the compression row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Lowest
     - Highest
     - Mean
     - Sigma
   * - input 1 dB compression point (dBm)
     - -18.74
     - -20.01
     - -17.94
     - -18.81
     - 0.57
   * - IF common mode, small signal (V)
     - 1.228
     - 1.202
     - 1.267
     - 1.230
     - 0.019
   * - small-signal gain (dB)
     - 18.47
     - 16.43
     - 21.07
     - 18.39
     - 1.08

The lowest compression point leaves 4.6 dB to the -24.6 dBm of the row, and
the lowest IF common mode (1.202 V) stays just over 1.2 V. The compression
point is lowest at ss_cold without mismatch (-23.2 dBm), not at ss_hot, so
the headroom at 85 C is not what sets it. Mismatch at ss_cold was not run.

The small-signal gain spreads from 16.43 to 21.07 dB over the 20 samples
(sigma 1.08 dB), far more than the corners move it. The same command and
seed on the netlists with the fingers as drawn (commit cb9a148) gave a
spread from 17.31 to 19.97 dB. The samples differ between the two, since
there are fewer devices to draw for, and the one term that the merge
enlarges (width and length, at most 0.3 % of a device's current) is far too
small for a 4.6 dB spread, so
the two are taken as two small samples of one wide spread. Its source was
not traced to devices here. Every sample still lies more than 2.4 dB over
the 14 dB of the conversion-gain row, but the spread deserves a look before
the gain's margin is spent elsewhere.
