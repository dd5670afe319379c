CPU time of the benches
=======================

Every ngspice run is single-threaded, so its CPU time is close to its wall time. The figures below
are the wall times of single runs started with ``signoff sim signoff/caitrimsar.toml BENCH --corner C``
on the 8-core development machine, with up to eight runs sharing it. The sign-off run starts every
run of every row at once, one core each.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in ``signoff run``
     - CPU minutes a run
     - CPU minutes in all
   * - convert
     - 4 (tt at 40 and 60 MS/s, ss_cold, ff_hot)
     - 35 to 37 (tt 37.2, tt at 60 MS/s 35.6, ss_cold 35.0, ff_hot 35.5)
     - 143
   * - residual
     - 12 (3 corners, 4 mismatch samples)
     - 5.5 (tt, four samples took 22 CPU minutes)
     - 66
   * - trim
     - 3
     - 13.4 (tt)
     - 40
   * - delay
     - 6 (3 corners, -40 C and 125 C)
     - about 0.3
     - 2
   * - total
     -
     -
     - about 250

A whole ``.ci/run`` in a clean clone on the 8-core machine took 43 minutes of wall time and 295 CPU
minutes (the shell's user time, which includes the build and the tests), with the convert runs at
about 42 minutes each once every core was busy. That is over the budget of 240 CPU minutes and the
30 minutes that CI aims at, and it is listed as open. A machine with 2 cores would need about two
hours, which is past what CI allows, so the convert bench is the first place to save time: the ready
chain alone is 639 of the converter's 1,500 devices.

The sampler switch sweep (``make sampler-check``) is not part of CI and took 82 CPU seconds at
ss_cold.

Extracted bank
--------------

Every row that uses the bank now simulates its extraction (900 devices and about 5,300 wiring
capacitors, against 642 instances in the schematic). Two runs on the extraction were timed on the
development machine, with other simulations sharing it:

.. list-table::
   :header-rows: 1

   * - Run
     - CPU minutes
     - On the schematic
   * - delay bench, one corner and temperature (``signoff run signoff/bank.toml``)
     - 0.9 to 1.2 (53 to 74 s of analysis)
     - about 0.3
   * - residual bench at tt, no mismatch (``signoff sim signoff/caitrimsar.toml residual --corner tt
       --samples 0``, an earlier drawing of the bank)
     - 21.1
     - 5.5
   * - residual bench at tt, two mismatch samples (``--samples 2``, the bank as drawn now)
     - 19.7 a sample
     - 5.5

The residual run grew by a factor of 3.6 to 3.8. With its twelve runs (three corners, four samples) the
residual row alone would take about 250 CPU minutes on the extraction, which is past the whole CI
budget. The convert and trim benches have not been timed on the extraction yet.
