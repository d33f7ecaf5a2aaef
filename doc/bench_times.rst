Bench times
===========

CI runs the seven configurations side by side on 8 cores: ophmix (every row,
the analog blocks extracted as leaf cells), ophmix_core (the assembled macro,
extracted whole) and the five drawn cells alone (lna, quad, ptat_bias,
if_load and level_shifter). ``.ci/run`` prints each configuration's wall
time and its CPU time, the user and system time of signoff and every process
under it, and the same for the whole script.

The last whole run of ``.ci/run``, on a clean clone of 5178b65 with shared/
beside it and an empty HOME, ran on a slower machine (8 cores of an Intel
Xeon at 2.0 GHz) and took 68.8 minutes and 402 CPU minutes, and every
configuration ended in SIGNOFF PASS. The run of c3e707f before it, on the
same machine, failed on a time-out (section "The runs of c3e707f and
5178b65" below). The run of 31353d9, on a clean clone with shared/
beside it and an empty HOME and nothing else running on the machine, took
32.6 minutes and 196 CPU minutes on 8 cores, and every configuration ended
in SIGNOFF PASS. That is over the budget of 25 minutes and 120 CPU minutes,
and a two-core machine would need about 100 minutes of the two hours that CI
allows. The budget is not met. The run of 794d913 before it, with the same
figures, took 43.7 minutes and 261 CPU minutes beside other simulations on
the same cores.
The section "Low-gain mode" below gives the cause. The run of ecfcd3c, with
20.1 minutes and 103.0 CPU minutes, was within it. The runs before the last:

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall (min)
     - CPU (min)
     - What changed
   * - 3f6b24f
     - 25.5
     - 135.6
     - every block drawn, model block decks side by side
   * - 46d2998
     - 23.0
     - 121.3
     - power read awake from the operating point
   * - 3b98d88
     - 24.4
     - 104.7
     - parallel fingers merged in every extracted netlist (the quad's
       planted fault failed in its build, see doc/failures.rst)
   * - 0596454
     - 19.3
     - 92.7
     - wakeup and enable_pulse at a 20 ps step limit
   * - 248b7fa
     - 20.7
     - 99.7
     - the merge script's line splitting tidied, documents; every row's
       figure equal to the run of 0596454
   * - ecfcd3c
     - 20.1
     - 103.0
     - the assembled macro's configuration added (19.7 CPU minutes); the
       model's phasor fits and compression point; raw files through spicelib
   * - 32175ce
     - 20.0
     - 101.1
     - the macro's records, the next stage alone in benches/board.sp, the
       compression reader's level count, documents; every row's figure
       equal to the run of ecfcd3c
   * - e427847
     - 23.1
     - 111.9
     - the bias over mismatch: unit npn13G2 devices in the LNA and the bias
       cell (24 and 20 HBTs where there were 8 and 4), the macro drawn
       again; run beside a ``make typical`` on four of the eight cores
   * - 794d913
     - 43.7
     - 261.3
     - the low-gain mode: 11 HBTs, 17 rppd and 11 MOS more in the LNA, a
       third level shifter, and the mode's rows; beside other simulations
   * - 31353d9
     - 32.6
     - 196.2
     - three of the mode's rows at every corner, documents; every row's
       figure equal to the run of 794d913; alone on the machine
   * - c3e707f
     - 74.8
     - 435.3
     - documents only; a slower machine; ophmix_core failed on a time-out
   * - 5178b65
     - 68.8
     - 401.8
     - the macro's conversion allowed 60 minutes a run; same machine as
       c3e707f

The run of e427847 took ophmix 4859 CPU s, ophmix_core 1250,
quad 141, if_load 139, lna 48, ptat_bias 58 and level_shifter 36. Against the
run of 32175ce (ophmix 4316 CPU s), the transients that hold the whole
signal path grew most: compression by about 70 % and the conversion at two
LO swings by about 60 % in wall time, the latter partly from the shared
cores. The run leaves about 8 CPU minutes of the 120. The
figures and times in the sections below are from the run of 0596454,
except where a section names the run of ecfcd3c. In that run ophmix took
73.2 CPU minutes against 82.9 in the run of 0596454, on the same benches
with the model bench's new fits; the difference was not traced, and run
times here vary with the machine's state (below). Per configuration, in the run of ecfcd3c:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Wall (s)
     - CPU (s)
   * - ophmix
     - 1067
     - 4389
   * - ophmix_core
     - 629
     - 1181
   * - quad
     - 115
     - 133
   * - if_load
     - 108
     - 130
   * - level_shifter
     - 97
     - 42
   * - ptat_bias
     - 85
     - 56
   * - lna
     - 82
     - 65
   * - whole .ci/run
     - 1208
     - 6181

In ophmix_core the spec check took 628 s of wall time, the four conversions
side by side (tt 494 s, ss_cold 604 s, ss_hot 441 s, ff_hot 472 s, each
run's own wall time beside the other configurations), DRC 75 s, LVS 25 s and
the extraction 23 s. The same four conversions alone, two at a time, took
4.3 CPU minutes at tt and 6.1 at ss_cold.

In the run of 0596454, with six configurations:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Wall (s)
     - CPU (s)
   * - ophmix
     - 1029
     - 4976
   * - quad
     - 81
     - 128
   * - if_load
     - 76
     - 125
   * - level_shifter
     - 69
     - 42
   * - ptat_bias
     - 59
     - 54
   * - lna
     - 54
     - 60
   * - whole .ci/run
     - 1160
     - 5563

In ophmix the spec check took 885 s of the 1029 s and its three planted
faults 143 s; the dsb_nf fault runs the model bench again at four corners.
The longest single run, enable_pulse at ss_cold (692 s), sets the wall time:
it starts once the locked rows' runs are under way and ends alone.

Most of the CPU goes to the runs that hold the sequencer at transistor level
(wakeup at four corners, enable_pulse, power): the sequencer's 31 standard
cells hold 376 MOS devices, against 105 in the analog blocks (the level
shifter twice) once their fingers are merged. Then come compression, the
model bench with its planted fault, two_tone and conversion. Run times on
this machine vary by a factor of two or more with what else is running, so a
figure below is one run's, not a constant.

Merged fingers
--------------

Magic writes each gate finger of a drawn cell as its own instance, so the
extracted bias cell held 146 MOS instances (its mirrors are drawn as single
8 um fingers, with dummies) where the schematic has 18. Every row now
simulates Magic's netlist, written by ``signoff extract``, with alike
parallel MOS fingers merged into one instance with m set to their count by
``scripts/merge_fingers.py`` under ``make layout``. Only exact copies merge:
the same four nets in the same order, the same model and every size the
same; the row-end fingers with other drain and source areas, resistors,
capacitors and HBTs stay as Magic wrote them. The kit's MOS subcircuits pass
m to the model as its multiplier and scale the threshold and mobility
mismatch by 1/sqrt(m w l), the spread of the fingers' sum. Their 3 nm width
and length mismatch is drawn once an instance and not scaled, so a merged
device carries it at full size where the fingers would average it: the
merge overstates that term (0.3 % of a 1 um length, against about 1 % of
current from the threshold term of a 20-finger mirror device in weak
inversion). tests/test_merge_fingers.py simulates a mirror with the kit's
models finger by finger and merged, and reads the same DC current and 1 GHz
admittance to eleven digits.

.. list-table::
   :header-rows: 1

   * - Cell
     - MOS instances from Magic
     - After the merge
   * - ptat_bias
     - 146
     - 20
   * - quad
     - 19
     - 7
   * - if_load
     - 12
     - 6
   * - lna
     - 2
     - 2
   * - level_shifter
     - 35
     - 35

Runs of one bench at one corner, each alone on the otherwise idle machine
(``signoff sim ... --corner tt``):

.. list-table::
   :header-rows: 1

   * - Bench
     - Fingers as drawn
     - Bias cell as its schematic
     - Fingers merged
   * - conversion, tt, 0.5 V of LO
     - 66 s, 19.1016 dB
     - 37 s, 19.0942 dB
     - 34 s, 19.1018 dB
   * - wakeup, tt
     - 341 s, 160 ns
     -
     - 250 s, 160 ns

The figures of the CI run of 46d2998 (fingers as drawn) and of 0596454
(fingers merged) agree to 0.003 dB in every conversion, compression and
model row, to 0.003 % in power and 0.0001 % in the power-down current, and
are equal in the S11, noise, bias, LO leakage, wake-up and enable-pulse rows.
The vcc current with the logic supply at 0 V moved from 0.0275 to
0.0272 uA. Two kinds of figure move more:

- The transistor two-tone IIP3 (a stretch row) moved by 0.18 dB at ff_hot
  (-6.93 to -7.10 dBm) and by at most 0.03 dB elsewhere. It is read from
  third-order products some 56 dB under the tones; why they moved more than
  the fundamental was not traced.
- The mismatch rows draw new samples, since the random draws follow the
  devices and there are fewer devices: the worst of the 10 LNA noise figure
  samples went from 3.15 to 3.06 dB, the IF offset sigma from 3.73 to
  3.78 mV and the LO at the IF sigma from 0.058 to 0.039 mV.

Step limit of the 1 GHz benches
-------------------------------

wakeup and enable_pulse run the LO at 1 GHz, so a 20 ps step limit still
gives 50 points an LO period. ``signoff sim`` of both benches at 20 ps,
against the CI run of 3b98d88 at 10 ps, both on the merged netlists, read the
wake-up time the same at every corner (160, 162, 160 and 159 ns at tt,
ss_cold, ss_hot and ff_hot), the enable-pulse recovery the same (159 ns at
ss_cold), and the final gain within 0.01 dB (18.864 against 18.870 dB at
ss_cold). enable_pulse at ss_cold took 31,292 time points in place of
51,319. The decks at 2 GHz keep 10 ps: conversion at 20 ps, tried on the
netlists with the fingers as drawn, read 0.021 dB lower at tt for 13 % less
time.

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

Times of the CI run of 0596454
------------------------------

The tables give each run's wall time in the CI run of 0596454, from its
command file to the end of its log, as ``scripts/bench_times.py`` reads them
from that run's output folders. Runs shared the cores, so a time here is longer
than the same run alone. The model bench runs its block decks side by side,
so its wall time is that of its longest deck.

ophmix
------

===============  ==================  ====  ===========  =========
Bench            Corner              Runs  Longest (s)  Total (s)
===============  ==================  ====  ===========  =========
bias_loop        ff_hot              1     0            0
bias_loop        ss_cold             1     0            0
bias_loop        ss_hot              1     1            1
bias_loop        tt                  1     0            0
cancellation     tt                  1     9            9
compression      ff_hot              1     124          124
compression      ss_cold             1     161          161
compression      ss_hot              1     127          127
compression      tt                  1     128          128
conversion       ff_hot              1     71           71
conversion       ss_cold             1     81           81
conversion       ss_cold_lo_vpp_0.3  1     46           46
conversion       ss_cold_lo_vpp_0.8  1     53           53
conversion       ss_hot              1     72           72
conversion       ss_hot_lo_vpp_0.3   1     40           40
conversion       ss_hot_lo_vpp_0.8   1     43           43
conversion       tt                  1     72           72
enable_pulse     ss_cold             1     692          692
flow             tt                  1     61           61
if_offset        tt (samples)        10    15           131
lna_noise        ff_hot              1     32           32
lna_noise        ss_cold             1     33           33
lna_noise        ss_hot              1     28           28
lna_noise        tt                  1     24           24
lna_noise        tt (samples)        10    29           171
lo_leakage       ff_hot_lo_vpp_0.5   1     23           23
lo_leakage       ff_hot_lo_vpp_0.8   1     24           24
lo_leakage       ss_cold_lo_vpp_0.5  1     27           27
lo_leakage       ss_cold_lo_vpp_0.8  1     29           29
lo_leakage       ss_hot_lo_vpp_0.5   1     26           26
lo_leakage       ss_hot_lo_vpp_0.8   1     23           23
lo_leakage       tt_lo_vpp_0.5       1     22           22
lo_leakage       tt_lo_vpp_0.8       1     21           21
logic            tt                  1     0            0
match            ff_hot              1     29           29
match            ss_cold             1     28           28
match            ss_hot              1     22           22
match            tt                  1     20           20
model            ff_hot              1     92           92
model            ss_cold             1     97           97
model            ss_hot              1     89           89
model            tt                  1     94           94
power            tt                  1     255          255
powerdown        ff_hot              1     29           29
powerdown_novdd  ff_hot              1     4            4
startup          ff_hot              1     3            3
startup          ss_cold             1     3            3
startup          ss_hot              1     3            3
startup          tt                  1     3            3
two_tone         ff_hot              1     73           73
two_tone         ss_cold             1     88           88
two_tone         ss_hot              1     69           69
two_tone         tt                  1     69           69
wakeup           ff_hot              1     255          255
wakeup           ss_cold             1     429          429
wakeup           ss_hot              1     238          238
wakeup           tt                  1     245          245
===============  ==================  ====  ===========  =========

quad
----

==========  =======  ====  ===========  =========
Bench       Corner   Runs  Longest (s)  Total (s)
==========  =======  ====  ===========  =========
conversion  ff_hot   1     72           72
conversion  ss_cold  1     68           68
conversion  ss_hot   1     66           66
conversion  tt       1     64           64
==========  =======  ====  ===========  =========

if_load
-------

==========  =======  ====  ===========  =========
Bench       Corner   Runs  Longest (s)  Total (s)
==========  =======  ====  ===========  =========
conversion  ff_hot   1     71           71
conversion  ss_cold  1     69           69
conversion  ss_hot   1     70           70
conversion  tt       1     73           73
==========  =======  ====  ===========  =========

lna
---

=====  =======  ====  ===========  =========
Bench  Corner   Runs  Longest (s)  Total (s)
=====  =======  ====  ===========  =========
match  ff_hot   1     22           22
match  ss_cold  1     31           31
match  ss_hot   1     24           24
match  tt       1     19           19
=====  =======  ====  ===========  =========

ptat_bias
---------

=======  =======  ====  ===========  =========
Bench    Corner   Runs  Longest (s)  Total (s)
=======  =======  ====  ===========  =========
startup  ff_hot   1     11           11
startup  ss_cold  1     12           12
startup  ss_hot   1     10           10
startup  tt       1     11           11
=======  =======  ====  ===========  =========

level_shifter
-------------

=========  ======  ====  ===========  =========
Bench      Corner  Runs  Longest (s)  Total (s)
=========  ======  ====  ===========  =========
powerdown  ff_hot  1     47           47
=========  ======  ====  ===========  =========

The whole macro extracted
-------------------------

The conversion bench of signoff/ophmix_core.toml simulates one flat netlist
of the whole macro: every block, every top-level wire and the sequencer's
31 standard cells with their routing. Magic's extraction of it holds 4,170
capacitors, 3,039 of them under 0.1 fF (3.7 % of its 1.91 pF), nearly all
couplings between the sequencer's nets. Runs of the conversion bench at tt by
``signoff sim signoff/ophmix_core.toml conversion --corner tt``, each beside
other runs on the machine:

.. list-table::
   :header-rows: 1

   * - Netlist
     - CPU
     - Gain (dB)
   * - the same deck on the schematics, with the sequencer's routed netlist
     - 3.6 min
     - 19.442
   * - Magic's extraction, fingers as drawn
     - over 30 min (stopped by signoff's time-out)
     -
   * - fingers merged
     - over 30 min (stopped by signoff's time-out)
     -
   * - fingers merged, couplings under 0.1 fF removed
     - 4.1 min
     - 19.052
   * - fingers merged, couplings under 0.1 fF moved to ground (as signed off)
     - 4.6 min
     - 19.052

Moving a small coupling to ground keeps each net's capacitance and drops only
the path between the two nets. The bench reads two IF periods from 70 ns,
ten IF time constants after the clamp's release at about 61 ns; read from
80 ns it gave the same gain within 0.001 dB at tt and ss_cold (19.0515
against 19.052 dB, 18.5319 against 18.533 dB) for about 6 % more time.

Low-gain mode
-------------

The run of 31353d9 took ophmix 8950 CPU s, ophmix_core 1859, if_load 284,
quad 237, lna 98, ptat_bias 66 and level_shifter 56, and the whole script
11774. Against the run of e427847, every transient that holds the signal
path takes about twice as long per run, on the rows that were there before
as much as on the new ones: conversion at tt 215 s against 103 s, wakeup at
tt 547 s against 344 s, lo_leakage at tt 43 s against 22 s, the macro's
conversions 1859 CPU s against 1242. The mode's own rows add less: four low-gain compression levels
at each corner, the low-gain runs of match and lna_noise, the mode-change
run at ss_cold (240 s), 100 ns more of the power run, and the planted fault's
compression run at tt.

The cost is the circuit's size. The LNA deck's lo_leakage run at tt on the
schematic, run alone, takes 34 s against 15 s before the mode, with the same
10,486 time points, 25 % more Newton iterations and 1486 circuit equations
against 1035; loading the devices' models takes 74 % of the time. Taking
parts out of the same run, one at a time: the shunt (a 20 ohm rppd and its
switch) saves 9 s, the low-gain CB 6 s, the third level shifter 4 s, and
the low-gain LNA and the shifter together 19 s. So moving the mode's own
rows to ``make records`` would save at most about 35 CPU minutes, and the
rows of the specification alone, which cannot move, already need about
145 CPU minutes. Meeting the budget needs a cheaper simulation of the same
circuit, for example a netlist for the corner runs in which alike unit
devices in parallel are merged (as the MOS fingers already are), with the
per-instance netlist kept for the mismatch runs.

The runs of c3e707f and 5178b65
-------------------------------

c3e707f changed documents alone, and its CI run on a clean clone (shared/
beside it, an empty HOME, nothing else running) took about twice the CPU
time of the run of 31353d9 in every configuration that simulates much. The
run of 5178b65 followed on the same machine:

.. list-table::
   :header-rows: 1

   * - Configuration
     - c3e707f wall (s)
     - c3e707f CPU (s)
     - 5178b65 wall (s)
     - 5178b65 CPU (s)
   * - ophmix
     - 4155
     - 20606
     - 3821
     - 18568
   * - ophmix_core
     - 1854
     - 3506
     - 1903
     - 3556
   * - quad
     - 410
     - 516
     - 395
     - 518
   * - if_load
     - 561
     - 609
     - 599
     - 610
   * - level_shifter
     - 243
     - 109
     - 239
     - 117
   * - ptat_bias
     - 172
     - 146
     - 166
     - 148
   * - lna
     - 200
     - 195
     - 196
     - 191
   * - whole .ci/run
     - 4489
     - 26118
     - 4127
     - 24108

In the run of c3e707f ophmix_core failed: its conversion at ss_cold had not
ended after the 30 minutes that signoff allows a run, while the other three
corners took 25 to 26 minutes each beside the other configurations, which
kept the load between about 13 and 17 on the 8 cores. Run alone afterwards
on the same machine (``signoff sim signoff/ophmix_core.toml conversion
--corner ss_cold``), the same run took 16.2 minutes and 966 CPU s and read
18.307 dB of conversion gain, whole macro extracted, against about 6 CPU minutes at ss_cold in the run of ecfcd3c,
before the bias over mismatch and the low-gain mode. The conversion bench of
signoff/ophmix_core.toml now allows a run 60 minutes (``minutes = 60``); no
deck, limit or corner changed. In the run of 5178b65 that run took about
31 minutes and read 18.307 dB. The CI budget is missed further on such a
machine: a two-core machine of this speed would need over three hours.
