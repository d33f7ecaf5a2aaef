Bench times
===========

CI runs the six configurations side by side on 8 cores: ophmix (the whole
macro, every analog block extracted) and the five drawn cells alone (lna,
quad, ptat_bias, if_load and level_shifter). ``.ci/run`` prints each
configuration's wall time and its CPU time, the user and system time of
signoff and every process under it, and the same for the whole script.

The last whole run of ``.ci/run`` on a clean clone of 46d2998, with shared/
beside it and an empty HOME, took 23.0 minutes and 121.3 CPU minutes on
8 cores, and every configuration ended in SIGNOFF PASS. The CPU time is
1.3 minutes over the 120 that the budget allows, so the item stays open in
signoff/pending. The run before it, of 3f6b24f, took 25.5 minutes and
135.6 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Wall (s)
     - CPU (s)
   * - ophmix
     - 1286
     - 6683
   * - ptat_bias
     - 92
     - 146
   * - quad
     - 81
     - 118
   * - if_load
     - 74
     - 113
   * - level_shifter
     - 60
     - 34
   * - lna
     - 51
     - 50
   * - whole .ci/run
     - 1381
     - 7275

In ophmix the spec check took most of the wall time and its three planted
faults the rest; the dsb_nf fault runs the model bench again at four
corners.

Most of the CPU goes to the runs that hold the sequencer at transistor level
(wakeup at four corners, enable_pulse, power), to the model bench and its
planted dsb_nf fault, which runs the model again at four corners, and to the
compression steps. Run times on this machine vary by a factor of two or more
with what else is running, so a figure below is one run's, not a constant.

Steady-state benches started awake
----------------------------------

The steady-state benches (conversion at the four corners and the two LO
swings, the quad's and the IF load's conversion, the model's own
conversion, compression, two_tone, lo_leakage and if_offset) instantiate
``benches/awake_core.sp``: the blocks wired as ophmix_core wires them, with
the two level shifters' inputs held at the logic supply through 1 kohm and
no sequencer. The operating point is then the awake state, and the readers
take whole IF periods from 20 ns. The decks before them woke the macro
through the transistor-level sequencer and read from 180 ns.

Both decks were run on the same blocks (the LNA and the quad extracted,
every other block a schematic), the waking deck from the previous commit by
``signoff sim`` in a separate worktree and the awake deck by ``signoff sim``
here. The waking deck's figures at the four corners are those of the last
CI run before this change. The reader reports the lower of two successive
IF windows, and both are given where the waking deck had not settled.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Waking deck (dB), first and second window
     - Awake deck (dB), first and second window
   * - conversion
     - tt
     - 19.10
     - 19.100, 19.102
   * - conversion
     - ss_cold
     - 18.53
     - 18.592, 18.594
   * - conversion
     - ss_hot
     - 18.46
     - 18.469, 18.470
   * - conversion
     - ff_hot
     - 19.54
     - 19.535, 19.536
   * - conversion, LO 0.3 V
     - ss_cold
     - 18.468, 18.528
     - 18.534, 18.535
   * - conversion, LO 0.8 V
     - ss_cold
     - 18.516, 18.577
     - 18.581, 18.583
   * - conversion, LO 0.3 V
     - ss_hot
     - 18.012, 18.025
     - 18.027, 18.027
   * - conversion, LO 0.8 V
     - ss_hot
     - 18.502, 18.515
     - 18.515, 18.516
   * - conversion, quad alone extracted
     - ss_cold
     - 18.693, 18.747
     - 18.749
   * - conversion, quad alone extracted
     - ff_hot
     - 19.680, 19.681
     - 19.679

Where the waking deck had settled, the two decks agree within 0.01 dB. At
ss_cold its first window is still rising, and its second window lies within
0.01 dB of the awake deck's. The model's transistor conversion runs the same
deck, and at tt it read 19.098 dB against 19.10 dB before. The quad's
figures at tt and ss_hot before the change (19.24 and 18.61 dB) came from
the last CI run before it. A window of the awake deck from 10 ns reads within
0.005 dB of one from 170 ns at every corner and swing, so the read from
20 ns leaves margin.

Records and time steps of the benches that keep the sequencer
---------------------------------------------------------------

wakeup ended at 475 ns. Its record was read again cut short at every 5 ns
from 200 to 475 ns at the four corners: from 235 ns on, every cut gave the
same wake-up time (160, 162, 160 and 159 ns at tt, ss_cold, ss_hot and
ff_hot). The record now ends at 272 ns, 250 ns after enable, so the reader
can still place a wake-up at the 200 ns limit and confirm it over one more
IF period. Its final gain moves by at most 0.01 dB (18.867 against
18.877 dB at ss_cold), because the IF still creeps up after the wake.

power and powerdown were run with the largest time step raised from 20 ps.
The figures are within 1 % at every step tried, so each deck takes the
largest one tried.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Step
     - Figure
   * - power, tt
     - 20, 50, 100, 200, 500 ps
     - 2.7505, 2.7510, 2.7512, 2.7512, 2.7512 mW
   * - powerdown, ff_hot
     - 20 ps, 500 ps, 5 ns
     - 0.8880, 0.8926, 0.8927 uA
   * - powerdown_novdd, ff_hot
     - 20 ps, 500 ps, 5 ns
     - 0.03465, 0.03459, 0.03432 uA

The power-down decks leave the LO pins on the source's 50 ohm alone, so no
2 GHz edge paces the step, and a run takes about 10 s where the two-macro
deck took 670 s. power keeps the LO running, because its figure includes the
LO's effect on the quad's current. power takes 500 ps and the power-down
decks 5 ns.

power now starts awake from the operating point with enable held high, so
the clamp is released near 120.5 ns and the power is read over two IF
periods from 140 ns, in a record of 240 ns in place of 300 ns. It read
2.7523 mW at tt against 2.7512 mW waking from sleep at 22 ns. The same start
was tried on enable_pulse, with the pulse at 134 ns, but the recovery read
165 ns at ss_cold against 159 ns, because the IF had not settled when the
pulse came, so enable_pulse keeps its wake at 22 ns and its 452 ns record.

Times of the last CI run
------------------------

The tables give each run's wall time in the last CI run, from its command
file to the end of its log, as ``scripts/bench_times.py`` reads them from
that run's output folders. Runs shared the cores, so a time here is longer
than the same run alone. The model bench runs its block decks side by side,
so its wall time is that of its longest deck.

ophmix
------

===============  ==================  ====  ===========  =========
Bench            Corner              Runs  Longest (s)  Total (s)
===============  ==================  ====  ===========  =========
bias_loop        ff_hot              1     1            1
bias_loop        ss_cold             1     1            1
bias_loop        ss_hot              1     1            1
bias_loop        tt                  1     1            1
cancellation     tt                  1     8            8
compression      ff_hot              1     189          189
compression      ss_cold             1     227          227
compression      ss_hot              1     187          187
compression      tt                  1     198          198
conversion       ff_hot              1     147          147
conversion       ss_cold             1     163          163
conversion       ss_cold_lo_vpp_0.3  1     65           65
conversion       ss_cold_lo_vpp_0.8  1     71           71
conversion       ss_hot              1     136          136
conversion       ss_hot_lo_vpp_0.3   1     55           55
conversion       ss_hot_lo_vpp_0.8   1     55           55
conversion       tt                  1     148          148
enable_pulse     ss_cold             1     732          732
flow             tt                  1     43           43
if_offset        tt (samples)        10    21           198
lna_noise        ff_hot              1     22           22
lna_noise        ss_cold             1     32           32
lna_noise        ss_hot              1     33           33
lna_noise        tt                  1     25           25
lna_noise        tt (samples)        10    22           150
lo_leakage       ff_hot_lo_vpp_0.5   1     32           32
lo_leakage       ff_hot_lo_vpp_0.8   1     33           33
lo_leakage       ss_cold_lo_vpp_0.5  1     36           36
lo_leakage       ss_cold_lo_vpp_0.8  1     37           37
lo_leakage       ss_hot_lo_vpp_0.5   1     33           33
lo_leakage       ss_hot_lo_vpp_0.8   1     32           32
lo_leakage       tt_lo_vpp_0.5       1     33           33
lo_leakage       tt_lo_vpp_0.8       1     35           35
logic            tt                  1     0            0
match            ff_hot              1     23           23
match            ss_cold             1     26           26
match            ss_hot              1     28           28
match            tt                  1     23           23
model            ff_hot              1     159          159
model            ss_cold             1     182          182
model            ss_hot              1     168          168
model            tt                  1     177          177
power            tt                  1     215          215
powerdown        ff_hot              1     26           26
powerdown_novdd  ff_hot              1     4            4
startup          ff_hot              1     12           12
startup          ss_cold             1     13           13
startup          ss_hot              1     13           13
startup          tt                  1     12           12
two_tone         ff_hot              1     104          104
two_tone         ss_cold             1     124          124
two_tone         ss_hot              1     106          106
two_tone         tt                  1     109          109
wakeup           ff_hot              1     283          283
wakeup           ss_cold             1     457          457
wakeup           ss_hot              1     270          270
wakeup           tt                  1     299          299
===============  ==================  ====  ===========  =========

quad
----

==========  =======  ====  ===========  =========
Bench       Corner   Runs  Longest (s)  Total (s)
==========  =======  ====  ===========  =========
conversion  ff_hot   1     69           69
conversion  ss_cold  1     70           70
conversion  ss_hot   1     69           69
conversion  tt       1     67           67
==========  =======  ====  ===========  =========

if_load
-------

==========  =======  ====  ===========  =========
Bench       Corner   Runs  Longest (s)  Total (s)
==========  =======  ====  ===========  =========
conversion  ff_hot   1     72           72
conversion  ss_cold  1     67           67
conversion  ss_hot   1     68           68
conversion  tt       1     69           69
==========  =======  ====  ===========  =========

lna
---

=====  =======  ====  ===========  =========
Bench  Corner   Runs  Longest (s)  Total (s)
=====  =======  ====  ===========  =========
match  ff_hot   1     20           20
match  ss_cold  1     30           30
match  ss_hot   1     26           26
match  tt       1     19           19
=====  =======  ====  ===========  =========

ptat_bias
---------

=======  =======  ====  ===========  =========
Bench    Corner   Runs  Longest (s)  Total (s)
=======  =======  ====  ===========  =========
startup  ff_hot   1     50           50
startup  ss_cold  1     50           50
startup  ss_hot   1     51           51
startup  tt       1     49           49
=======  =======  ====  ===========  =========

level_shifter
-------------

=========  ======  ====  ===========  =========
Bench      Corner  Runs  Longest (s)  Total (s)
=========  ======  ====  ===========  =========
powerdown  ff_hot  1     40           40
=========  ======  ====  ===========  =========

