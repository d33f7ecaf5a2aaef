Bench times
===========

CI runs the three configurations side by side on 8 cores: ophmix (the whole
macro), lna and quad. The last whole run of ``.ci/run`` on a clean clone with
an empty HOME took 43 minutes (197 CPU minutes). Of that, the build (venv,
the sequencer's flow, the layout) and the tests took about 2 minutes, the
ophmix spec check 1609 s, its four planted faults 909 s, the quad
configuration 730 s beside it and lna 22 s. This is over the 30 minutes that
CI aims at. The 197 CPU minutes would fill 8 cores for 25 minutes at best,
and the runs that start last (enable_pulse at ss_cold, then the dsb_nf
fault's model runs, two corners at a time) set the tail.

The tables give each run's wall time, from its command file to the end of
its log, as ``scripts/bench_times.py`` reads them from that CI run's output
folders. Runs shared the cores, so a time here is longer than the same run
alone. The LNA and the quad are extracted in every run, and the other
blocks are schematics. The whole-macro transients (conversion, model,
power, powerdown, wakeup, enable_pulse) dominate, because the 31 routed
sequencer cells at transistor level cost most of each time step. No
transient was shortened for time. A shorter transistor conversion in the
model bench was tried and dropped, because it read 0.38 dB low at ss_cold
(doc/failures.rst).

ophmix
------

============  ==================  ====  ===========  =========
Bench         Corner              Runs  Longest (s)  Total (s)
============  ==================  ====  ===========  =========
bias_loop     ff_hot              1     0            0
bias_loop     ss_cold             1     0            0
bias_loop     ss_hot              1     0            0
bias_loop     tt                  1     0            0
cancellation  tt                  1     6            6
conversion    ff_hot              1     496          496
conversion    ss_cold             1     710          710
conversion    ss_cold_lo_vpp_0.3  1     446          446
conversion    ss_cold_lo_vpp_0.8  1     499          499
conversion    ss_hot              1     483          483
conversion    ss_hot_lo_vpp_0.3   1     276          276
conversion    ss_hot_lo_vpp_0.8   1     263          263
conversion    tt                  1     484          484
enable_pulse  ss_cold             1     613          613
flow          tt                  1     39           39
if_offset     tt (samples)        10    8            72
lna_noise     ff_hot              1     16           16
lna_noise     ss_cold             1     20           20
lna_noise     ss_hot              1     15           15
lna_noise     tt                  1     12           12
lna_noise     tt (samples)        10    17           121
logic         tt                  1     0            0
match         ff_hot              1     10           10
match         ss_cold             1     12           12
match         ss_hot              1     12           12
match         tt                  1     6            6
model         ff_hot              1     501          501
model         ss_cold             1     703          703
model         ss_hot              1     488          488
model         tt                  1     478          478
power         tt                  1     261          261
powerdown     ff_hot              1     512          512
startup       ff_hot              1     2            2
startup       ss_cold             1     2            2
startup       ss_hot              1     2            2
startup       tt                  1     2            2
wakeup        ff_hot              1     415          415
wakeup        ss_cold             1     674          674
wakeup        ss_hot              1     397          397
wakeup        tt                  1     423          423
============  ==================  ====  ===========  =========

quad
----

==========  =======  ====  ===========  =========
Bench       Corner   Runs  Longest (s)  Total (s)
==========  =======  ====  ===========  =========
conversion  ff_hot   1     533          533
conversion  ss_cold  1     721          721
conversion  ss_hot   1     502          502
conversion  tt       1     515          515
==========  =======  ====  ===========  =========

lna
---

=====  =======  ====  ===========  =========
Bench  Corner   Runs  Longest (s)  Total (s)
=====  =======  ====  ===========  =========
match  ff_hot   1     10           10
match  ss_cold  1     13           13
match  ss_hot   1     12           12
match  tt       1     8            8
=====  =======  ====  ===========  =========

Planted faults
--------------

Each fault reruns its row at every corner in a patched copy. The dsb_nf
fault reruns the model bench, whole.

ce_feed_dsb_nf:

=====  =======  ====  ===========  =========
Bench  Corner   Runs  Longest (s)  Total (s)
=====  =======  ====  ===========  =========
model  ff_hot   1     325          325
model  ss_cold  1     578          578
model  ss_hot   1     341          341
model  tt       1     317          317
=====  =======  ====  ===========  =========

ce_feed_lna_nf:

=========  =======  ====  ===========  =========
Bench      Corner   Runs  Longest (s)  Total (s)
=========  =======  ====  ===========  =========
lna_noise  ff_hot   1     12           12
lna_noise  ss_cold  1     10           10
lna_noise  ss_hot   1     7            7
lna_noise  tt       1     6            6
=========  =======  ====  ===========  =========

The startup_kick_length fault reruns startup (2 s a corner) and
release_one_early reruns the logic bench (under 1 s) after the flow (about
40 s).
