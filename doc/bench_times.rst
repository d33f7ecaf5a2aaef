Bench times
===========

CI runs the three configurations side by side on 8 cores: ophmix (the whole
macro), lna and quad. The last whole run of ``.ci/run`` on a clean clone with
an empty HOME took 52 minutes (245 CPU minutes). Of that, the build (venv,
the sequencer's flow, the layout) and the tests took about 2 minutes, the
ophmix spec check 2042 s, its four planted faults 978 s, the quad
configuration 918 s beside it and lna 21 s. The run before it, of the same
code apart from four tests, took 43 minutes (197 CPU minutes, spec 1609 s,
faults 909 s) with the same figures, so the machine's speed varied by about a
fifth between the two. Both are over the 30 minutes that CI aims at. The CPU
time alone would fill 8 cores for 25 to 31 minutes, and the runs that start
last (enable_pulse at ss_cold, then the dsb_nf fault's model runs, two
corners at a time) set the tail.

The tables give each run's wall time in the last CI run, from its command
file to the end of its log, as ``scripts/bench_times.py`` reads them from
that run's output folders. Runs shared the cores, so a time here is longer
than the same run alone. The LNA and the quad are extracted in every run,
and the other blocks are schematics. The whole-macro transients (conversion,
model, power, powerdown, wakeup, enable_pulse) dominate, because the 31
routed sequencer cells at transistor level cost most of each time step. No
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
cancellation  tt                  1     8            8
conversion    ff_hot              1     642          642
conversion    ss_cold             1     891          891
conversion    ss_cold_lo_vpp_0.3  1     536          536
conversion    ss_cold_lo_vpp_0.8  1     637          637
conversion    ss_hot              1     577          577
conversion    ss_hot_lo_vpp_0.3   1     371          371
conversion    ss_hot_lo_vpp_0.8   1     361          361
conversion    tt                  1     587          587
enable_pulse  ss_cold             1     782          782
flow          tt                  1     49           49
if_offset     tt (samples)        10    11           103
lna_noise     ff_hot              1     20           20
lna_noise     ss_cold             1     19           19
lna_noise     ss_hot              1     22           22
lna_noise     tt                  1     12           12
lna_noise     tt (samples)        10    22           145
logic         tt                  1     1            1
match         ff_hot              1     11           11
match         ss_cold             1     11           11
match         ss_hot              1     10           10
match         tt                  1     7            7
model         ff_hot              1     613          613
model         ss_cold             1     876          876
model         ss_hot              1     631          631
model         tt                  1     600          600
power         tt                  1     362          362
powerdown     ff_hot              1     672          672
startup       ff_hot              1     3            3
startup       ss_cold             1     2            2
startup       ss_hot              1     3            3
startup       tt                  1     3            3
wakeup        ff_hot              1     525          525
wakeup        ss_cold             1     884          884
wakeup        ss_hot              1     505          505
wakeup        tt                  1     543          543
============  ==================  ====  ===========  =========

quad
----

==========  =======  ====  ===========  =========
Bench       Corner   Runs  Longest (s)  Total (s)
==========  =======  ====  ===========  =========
conversion  ff_hot   1     644          644
conversion  ss_cold  1     908          908
conversion  ss_hot   1     677          677
conversion  tt       1     669          669
==========  =======  ====  ===========  =========

lna
---

=====  =======  ====  ===========  =========
Bench  Corner   Runs  Longest (s)  Total (s)
=====  =======  ====  ===========  =========
match  ff_hot   1     10           10
match  ss_cold  1     13           13
match  ss_hot   1     12           12
match  tt       1     9            9
=====  =======  ====  ===========  =========

Planted faults
--------------

Each fault reruns its row at every corner in a patched copy. The dsb_nf
fault reruns the model bench, whole.

ce_feed_dsb_nf:

=====  =======  ====  ===========  =========
Bench  Corner   Runs  Longest (s)  Total (s)
=====  =======  ====  ===========  =========
model  ff_hot   1     329          329
model  ss_cold  1     640          640
model  ss_hot   1     339          339
model  tt       1     385          385
=====  =======  ====  ===========  =========

ce_feed_lna_nf:

=========  =======  ====  ===========  =========
Bench      Corner   Runs  Longest (s)  Total (s)
=========  =======  ====  ===========  =========
lna_noise  ff_hot   1     17           17
lna_noise  ss_cold  1     14           14
lna_noise  ss_hot   1     11           11
lna_noise  tt       1     10           10
=========  =======  ====  ===========  =========

The startup_kick_length fault reruns startup (2 s a corner) and
release_one_early reruns the logic bench (under 1 s) after the flow (about
40 s).
