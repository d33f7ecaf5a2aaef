Bench times
===========

CI runs three configurations one after the other on 8 cores: ophmix (the
whole macro), lna and quad. The whole of ``.ci/run`` took 17 minutes on a
clean clone with an empty HOME (build and tests about 1 minute, the ophmix
spec check 615 s, quad 355 s, lna 12 s, the two planted faults 3 to 4 s
each). The tables below give ngspice's wall time for each run, from the time
of its command file to the end of its log, as ``scripts/bench_times.py``
reads them from that run's output folders. The LNA and the quad are extracted
in every run, and the other blocks are schematics.

The whole-macro transients (conversion, power, powerdown, wakeup) dominate,
because the 26 sequencer cells at transistor level cost most of each time
step. No transient was shortened, so no figure moved for the sake of time.
The slowest run, wakeup at ss_cold, bounds the ophmix run's wall time.

ophmix
------

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Runs
     - Longest (s)
     - Total (s)
   * - bias_loop
     - ff_hot
     - 1
     - 0
     - 0
   * - bias_loop
     - ss_cold
     - 1
     - 0
     - 0
   * - bias_loop
     - ss_hot
     - 1
     - 0
     - 0
   * - bias_loop
     - tt
     - 1
     - 0
     - 0
   * - cancellation
     - tt
     - 1
     - 4
     - 4
   * - conversion
     - ff_hot
     - 1
     - 242
     - 242
   * - conversion
     - ss_cold
     - 1
     - 340
     - 340
   * - conversion
     - ss_cold_lo_vpp_0.3
     - 1
     - 316
     - 316
   * - conversion
     - ss_cold_lo_vpp_0.8
     - 1
     - 360
     - 360
   * - conversion
     - ss_hot
     - 1
     - 246
     - 246
   * - conversion
     - ss_hot_lo_vpp_0.3
     - 1
     - 224
     - 224
   * - conversion
     - ss_hot_lo_vpp_0.8
     - 1
     - 232
     - 232
   * - conversion
     - tt
     - 1
     - 226
     - 226
   * - if_offset
     - tt (samples)
     - 10
     - 8
     - 74
   * - lna_noise
     - ff_hot
     - 1
     - 7
     - 7
   * - lna_noise
     - ss_cold
     - 1
     - 5
     - 5
   * - lna_noise
     - ss_hot
     - 1
     - 6
     - 6
   * - lna_noise
     - tt
     - 1
     - 4
     - 4
   * - lna_noise
     - tt (samples)
     - 10
     - 10
     - 62
   * - match
     - ff_hot
     - 1
     - 7
     - 7
   * - match
     - ss_cold
     - 1
     - 5
     - 5
   * - match
     - ss_hot
     - 1
     - 6
     - 6
   * - match
     - tt
     - 1
     - 4
     - 4
   * - power
     - tt
     - 1
     - 191
     - 191
   * - powerdown
     - ff_hot
     - 1
     - 393
     - 393
   * - startup
     - ff_hot
     - 1
     - 2
     - 2
   * - startup
     - ss_cold
     - 1
     - 2
     - 2
   * - startup
     - ss_hot
     - 1
     - 2
     - 2
   * - startup
     - tt
     - 1
     - 2
     - 2
   * - wakeup
     - ff_hot
     - 1
     - 333
     - 333
   * - wakeup
     - ss_cold
     - 1
     - 465
     - 465
   * - wakeup
     - ss_hot
     - 1
     - 307
     - 307
   * - wakeup
     - tt
     - 1
     - 329
     - 329

quad
----

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Runs
     - Longest (s)
     - Total (s)
   * - conversion
     - ff_hot
     - 1
     - 254
     - 254
   * - conversion
     - ss_cold
     - 1
     - 348
     - 348
   * - conversion
     - ss_hot
     - 1
     - 236
     - 236
   * - conversion
     - tt
     - 1
     - 236
     - 236

lna
---

Each match run took 4 to 5 s.
