CPU time of the benches
=======================

Every ngspice run is single-threaded. CI prints the CPU time of every simulation run of
``make check``, sampled from ``/proc`` by ``benches/cpu_log.py`` (user plus system time of each
ngspice process, to within its 2 s sampling period). ``signoff run`` keeps eight runs going at
once on the 8-core machine.

Allowances
----------

The budget is 240 CPU minutes for the whole CI run, with the extracted bank and a model bench still
to come, and 20 CPU minutes for the longest single run. The allowances below add up to that budget.
The last column is the CI run of 2d4ade7 (section "CI run of 2d4ade7"); the run after the repairs
of the drawn bank is in the section "Latest CI run", and every bench over its allowance is listed as
open.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Allowance a run
     - Allowance in all
     - CI run of 2d4ade7, in all
   * - convert
     - 4
     - 20
     - 80
     - 60.6
   * - residual
     - 12
     - 4
     - 48
     - 66.2, over
   * - chain_residual
     - 2
     - 8
     - 16
     - 25.7, over
   * - trim
     - 3
     - 8
     - 24
     - 34.6, over
   * - delay on the schematic (now the converter's configuration, on the extracted bank)
     - 6
     - 1
     - 6
     - 12.4, over
   * - well_step
     - 3
     - 2
     - 6
     - 2.1
   * - standby and its planted fault
     - 3
     - 2
     - 6
     - 1.2 (the fault's run is not logged)
   * - delay on the extracted bank (the bank's configuration)
     - 6
     - 2
     - 12
     - 10.6
   * - margin
     - 3
     - 4
     - 12
     - 16.7, over
   * - model bench (not built yet)
     - 3
     - 10
     - 30
     -
   * - total
     -
     -
     - 240
     - 230.3, with no model bench yet

Latest CI run
-------------

The clean-clone ``.ci/run`` of commit edca542 (the circuits and benches of ddd2973), with an empty
HOME, ``../shared`` beside it and no other simulation on the machine, took 69.9 minutes of wall
time on 8 cores and ended with exit 0: ``signoff/bank.toml`` SIGNOFF PASS and
``signoff/caitrimsar.toml`` SIGNOFF OPEN with only the rows of ``signoff/pending`` failing. Its 53
logged runs add up to 476.3 CPU minutes, and the longest, the trim bench at ff_hot, took 21.04. The
runs of the planted faults are not logged, because the logger matches only the runs of the rows.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes a run
     - In all
   * - convert
     - tt at 40 MHz and 60 MHz, ss_cold, ff_hot
     - 19.62, 16.63, 19.41, 18.78
     - 74.4
   * - residual
     - 3 corners, 4 samples
     - 6.19 to 11.17
     - 97.8
   * - chain_residual
     - tt, 2 samples
     - 18.59, 17.20
     - 35.8
   * - trim
     - tt, ss_cold, ff_hot
     - 18.85, 16.68, 21.04
     - 56.6
   * - margin
     - tt, ss_cold, ff_hot
     - 8.71, 8.31, 8.10
     - 25.1
   * - transitions
     - 3 corners, 2 groups
     - 10.79 to 14.15
     - 73.0
   * - trip
     - 3 corners, comparators 1 and 6
     - 12.26 to 13.85
     - 77.1
   * - delay, converter's configuration
     - 3 corners, -40 C and 125 C
     - 2.93 to 3.46
     - 18.7
   * - delay, bank's configuration
     - 3 corners, -40 C and 125 C
     - 1.78 to 2.32
     - 11.8
   * - well_step
     - 3 corners
     - 0.98 to 1.25
     - 3.5
   * - standby
     - ff_hot, two trim patterns
     - 1.31, 1.14
     - 2.5

The plan's budget is 240 CPU minutes and 30 minutes of wall time on 8 cores for the whole CI run,
with 30 of those CPU minutes kept for the model bench, and 20 CPU minutes for the longest run. This
run took 476.3 CPU minutes without the model bench, about twice the budget, and 69.9 minutes of wall
time, and its trim run at ff_hot is over the 20-minute limit. The transitions and trip benches alone
took 150.1 CPU minutes. The loaded run of ddd2973 below took 510.7, only 7% more, so its growth over
the 230.3 CPU minutes of the run of 2d4ade7 comes mostly from the circuit and the new benches, not
from the load. The row ci_time stays open.

CI run of ddd2973, on a loaded machine
--------------------------------------

The clean-clone ``.ci/run`` of commit ddd2973, with an empty HOME and ``../shared`` beside it, ended
with exit 0: ``signoff/bank.toml`` SIGNOFF PASS and ``signoff/caitrimsar.toml`` SIGNOFF OPEN with
only the rows of ``signoff/pending`` failing. It took 106 minutes of wall time, but it was not alone
on the machine: for its first 80 minutes six runs of ``make mismatch`` shared the 8 cores with it,
so 14 ngspice processes ran at once. Its 53 logged runs add up to 510.7 CPU minutes, and the longest
took 20.94. The same benches took 1.5 to 1.8 times their CPU time of the run of 2d4ade7 where the
circuit barely changed (residual 8.5 to 9.9 against 4.7 to 6.3, delay 2.3 to 3.3 against 1.6 to
2.4), so a share of that growth is the loaded machine, and this run is not a measurement of the
budget. No clean-clone run of 87fa795, the commit before the repairs, was made on this machine; the
review of the drawn bank measured 45.5 minutes and 308 CPU minutes for it on another machine of the
same kind.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes a run
     - In all
   * - convert
     - tt at 40 MHz and 60 MHz, ss_cold, ff_hot
     - 20.94, 18.72, 19.71, 19.67
     - 79.0
   * - residual
     - 3 corners, 4 samples
     - 8.51 to 9.86
     - 110.2
   * - chain_residual
     - tt, 2 samples
     - 18.83, 18.76
     - 37.6
   * - trim
     - tt, ss_cold, ff_hot
     - 18.88, 16.14, 19.63
     - 54.6
   * - margin
     - tt, ss_cold, ff_hot
     - 7.88, 7.65, 7.42
     - 22.9
   * - transitions (new)
     - 3 corners, 2 groups
     - 11.85 to 14.45
     - 80.0
   * - trip (new)
     - 3 corners, comparators 1 and 6
     - 14.52 to 15.24
     - 89.3
   * - delay, converter's configuration
     - 3 corners, -40 C and 125 C
     - 2.42 to 3.25
     - 16.7
   * - delay, bank's configuration
     - 3 corners, -40 C and 125 C
     - 2.31 to 2.99
     - 15.7
   * - well_step
     - 3 corners
     - 0.82 to 1.10
     - 2.8
   * - standby
     - ff_hot, two trim patterns
     - 0.93, 0.97
     - 1.9

The transitions and trip benches add 169 CPU minutes, which no allowance covers, so with them the
budget of 240 CPU minutes is missed even on an unloaded machine (about 170 for the new benches on top
of the 230 of the run of 2d4ade7, scaled down by the load). Their levels could join the runs that
exist (the margin bench converts on the same circuit), which has not been tried. The row ci_time stays
open.

CI run of 6338b48, unfinished
-----------------------------

A second clean-clone ``.ci/run``, of commit 6338b48 (the circuits and benches of ddd2973), with an
empty HOME and ``../shared`` beside it, started at 19:23 with no other simulation on the machine. The
bank's configuration ended SIGNOFF PASS. At 19:56 the four convert runs had finished, each with
code error 0 and the first code after release right, and the residual runs had printed the same
offsets as the run of ddd2973. The run had not ended when this record was written, so its CPU logger
had not written its table, and the sum of its runs is not known. ngspice's own elapsed time of the
convert runs, single-threaded on an otherwise idle machine and so close to their CPU time, was:

.. list-table::
   :header-rows: 1

   * - Run
     - Minutes
   * - convert, tt, 40 MHz
     - 20.7
   * - convert, tt, 60 MHz
     - 18.4
   * - convert, ss_cold, 40 MHz
     - 20.2
   * - convert, ff_hot, 40 MHz
     - 19.4

So the convert runs did grow from 14.2 to 16.4 CPU minutes in the run of 2d4ade7, with the forced
decision's devices and the wider set gates in the chain, and the one at tt is over the 20 CPU
minutes that the plan allows the longest run. Against the plan's budget of 240 CPU minutes and 30
minutes of wall time for the whole CI run, the run of ddd2973 came to 510.7 CPU minutes on a loaded
machine, and the transitions and trip benches alone add 169; the budget is missed, and ci_time stays
open.

CI run of 2d4ade7
-----------------

The clean-clone ``.ci/run`` of commit 2d4ade7, with an empty HOME, ``../shared`` beside it and no
other simulation on the machine, took 34.8 minutes of wall time and 233 CPU minutes of the shell
(user time), and ended with exit 0: ``signoff/bank.toml`` SIGNOFF PASS and
``signoff/caitrimsar.toml`` SIGNOFF OPEN with only the rows of ``signoff/pending`` failing. Its 41
logged runs add up to 230.3 CPU minutes, and the longest took 16.40:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes a run
     - In all
   * - convert
     - tt at 40 MHz and 60 MHz, ss_cold, ff_hot
     - 16.40, 14.18, 14.90, 15.11
     - 60.6
   * - residual
     - 3 corners, 4 samples
     - 4.71 to 6.27
     - 66.2
   * - chain_residual
     - tt, 2 samples
     - 13.06, 12.67
     - 25.7
   * - trim
     - tt, ss_cold, ff_hot
     - 12.27, 10.17, 12.20
     - 34.6
   * - margin
     - tt, ss_cold, ff_hot
     - 5.60, 5.38, 5.76
     - 16.7
   * - delay, converter's configuration
     - 3 corners, -40 C and 125 C
     - 1.75 to 2.43
     - 12.4
   * - delay, bank's configuration
     - 3 corners, -40 C and 125 C
     - 1.63 to 1.99
     - 10.6
   * - well_step
     - 3 corners
     - 0.65 to 0.78
     - 2.1
   * - standby
     - ff_hot, two trim patterns
     - 0.55, 0.62
     - 1.2

The plan's budget is 240 CPU minutes and 30 minutes of wall time on 8 cores for the whole CI run with
the extracted bank and the model bench, and 20 CPU minutes for the longest run. This run holds the
longest run (16.40) and the sum (230.3), but leaves only 9.7 CPU minutes for the model bench,
whose allowance is 30, and its 34.8 minutes of wall time are over the 30-minute aim (CI's hard stop
is 120). The residual, chain_residual, trim and margin benches are over their allowances, so the
row ci_time stays open. Every figure of this run equals that of the clean-clone run of 7836ebc (the
same circuits and benches), which took 37.0 minutes and 239.8 CPU minutes in its simulations.

The convert runs came down from more than 120 CPU minutes at tt once every node of the convert and
margin benches got 1 TOhm to ground (attempt record "Convert bench CPU time, attempt 4"). The
residual runs took 4.7 to 6.3 CPU minutes, against 11.4 to 12.5 in the CI run of 8500865, although
their deck is now longer (65 cycles against 59); the cause of that difference was not looked into.

Runs on the extracted bank
--------------------------

The converter's configuration now simulates the bank's own extraction. Single runs of it were made
outside CI with ``signoff sim signoff/caitrimsar.toml BENCH --corner C`` while five to nine other
simulations shared the machine, before the kick cancellers were added to the slice:

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - CPU minutes a run
     - On the schematic, latest CI run
   * - convert, tt, 40 MHz
     - 35.3
     - 32.3
   * - convert, ss_cold, 40 MHz
     - 30.2 (no conversion raised done)
     - 31.7
   * - convert, ff_hot, 40 MHz
     - stopped unfinished at the 60-minute time-out, 59.6 CPU minutes
     - 30.7
   * - residual, ff_hot, 4 samples
     - 14.9 on average
     - 11.4 to 12.5
   * - margin, ss_cold
     - 12.5 (no conversion raised done)
     - 12.5
   * - delay, each of tt, ss_cold and ff_hot at one temperature
     - 4.3 to 5.5
     - 4.3 to 5.0

The convert bench's time-out is therefore 120 minutes, so that the run at ff_hot can finish.

CI run on the extracted bank, unfinished
----------------------------------------

The clean-clone ``.ci/run`` of fd68f65, with an empty HOME and ``../shared`` beside it, started at
15:33 and had not finished 105 minutes later, so its CPU logger had not yet written its table. The
figures below are ngspice's own analysis time of the runs that print it, read from their logs at
that point. The two convert runs at tt were still running, and the margin run at ff_hot too.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU minutes
   * - convert, ff_hot, 40 MHz
     - 39.5
   * - convert, ss_cold, 40 MHz
     - 36.1 (no conversion raised done)
   * - convert, tt, 40 MHz and 60 MHz
     - more than 93 each, unfinished
   * - margin, tt and ss_cold
     - 13.5 and 10.9

The four convert runs alone come to more than 260 CPU minutes, more than the 240 CPU minutes that
the plan's budget gives the whole CI run, and each of them is at least twice the 20 CPU minutes
allowed for the longest run. With the tt runs still going after 93 minutes the whole run cannot end
within CI's hard stop of 120 minutes, so it is listed as open (ci_time) and not counted as green.

CI run of 8500865
-----------------

The clean-clone ``.ci/run`` of commit 8500865, with an empty HOME and no other simulation on the
machine, took 75.5 minutes of wall time and 508 CPU minutes of the shell (user time), and ended with
exit 0: ``signoff/bank.toml`` SIGNOFF PASS and ``signoff/caitrimsar.toml`` SIGNOFF OPEN. Its runs
add up to 503 CPU minutes:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes a run
     - In all
   * - convert
     - tt at 40 MHz and 60 MHz, ss_cold, ff_hot
     - 32.3, 29.7, 31.7, 30.7
     - 124.4
   * - residual
     - 3 corners, 4 samples
     - 11.4 to 12.5
     - 143.6
   * - chain_residual
     - tt, 2 samples
     - 23.0, 23.3
     - 46.3
   * - trim
     - tt, ss_cold, ff_hot
     - 27.7, 26.2, 26.4
     - 80.3
   * - margin
     - tt, ss_cold, ff_hot
     - 12.8, 12.5, 11.9
     - 37.2
   * - delay (schematic)
     - 3 corners, -40 C and 125 C
     - 4.3 to 5.0
     - 26.8
   * - delay on the bank's own extraction
     - 3 corners, -40 C and 125 C
     - 5.3 to 7.0
     - 36.4
   * - well_step
     - 3 corners
     - 1.6 to 1.8
     - 5.1
   * - standby
     - ff_hot, two trim patterns
     - 1.6, 1.7
     - 3.3

Against the allowances, convert, residual, chain_residual, trim, margin and both delay benches are
over, and the run as a whole is more than twice the 240 CPU minutes.

The CI run before
-----------------

The whole ``.ci/run`` in a clean clone took 79 minutes of wall time and 432 CPU minutes (the
shell's user and system time, build and tests included), while about three other simulations shared
the machine for most of it. Its bank configuration found no layout in that run, because ``make all``
did not yet build it, so the extracted delay runs are the six of ``signoff run signoff/bank.toml`` on
the development machine (two at a time, with the CI run beside them). CPU minutes of each run:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes a run
     - In all
   * - convert
     - tt at 40 MS/s, tt at 60 MS/s, ss_cold, ff_hot
     - 32.0, 29.5, 30.8, 31.2
     - 123.5
   * - residual
     - 3 corners, 4 samples
     - 11.1 to 13.1
     - 147.7
   * - chain_residual
     - tt, 2 samples
     - 22.5, 22.7
     - 45.2
   * - trim
     - tt, ss_cold, ff_hot
     - 27.2, 24.2, 25.2
     - 76.5
   * - delay (schematic)
     - 3 corners, -40 C and 125 C
     - 3.8 to 4.8
     - 25.7
   * - well_step
     - 3 corners
     - 1.6
     - 4.9
   * - standby
     - ff_hot, two trim patterns
     - 1.6, 1.7
     - 3.3
   * - delay on the extracted bank
     - 3 corners, -40 C and 125 C
     - 13.2 to 18.3
     - 92.2

The margin bench joined CI after this run. Its three runs, two at a time on the shared machine
(``signoff sim signoff/caitrimsar.toml margin``), took 12.4, 12.8 and 11.0 CPU minutes at tt,
ss_cold and ff_hot.

The longest runs are the convert runs at about 31 CPU minutes, against 20. The trials of bench
drivers and time-step settings since then are in the attempt record "Convert bench CPU time,
attempt 2"; none of them was kept, so the CI decks are as in this run. The bench that grew most
is the delay bench, whose trip searches at three trim states took it from about 0.3 to 4 CPU minutes
on the schematic and to 13 to 18 on the extraction.

The run before that
-------------------

The CI run of the previous revision, in a clean clone on the same machine, took 43 minutes of
wall time and 295 CPU minutes (the shell's user time, build and tests included). Its runs, timed as
single ``signoff sim`` runs on the development machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes a run
     - CPU minutes in all
   * - convert
     - 4 (tt at 40 and 60 MS/s, ss_cold, ff_hot)
     - 35 to 37
     - 143
   * - residual
     - 12 (3 corners, 4 mismatch samples)
     - 5.5 (tt)
     - 66
   * - trim
     - 3
     - 13.4 (tt)
     - 40
   * - delay
     - 6 (3 corners, -40 C and 125 C)
     - about 0.3
     - 2

Since then the convert bench moved to KLU (attempt record "Convert bench CPU time, attempt 1"), the
delay bench fires at three trim states with a trip search for each, the residual bench searches
again at the conversion common mode, and the standby, well_step and chain_residual benches and the
bank's own configuration joined the run.

Extracted bank
--------------

The converter's configuration still simulates the bank's schematic. The bank's own configuration
now simulates the bank's own extraction (624 devices, as in the schematic, and 5,177 wiring
capacitors; "Comparator bank layout", section "Extraction for simulation") in place of Magic's
(906 devices). Three runs of the delay bench at ss_cold and -40 C, side by side on the shared
machine (``signoff sim signoff/bank.toml delay --corner ss_cold --at temp=-40``, with scratch
copies of the configuration for Magic's extraction and with ``--schematic``), took these CPU
minutes:

.. list-table::
   :header-rows: 1

   * - Netlist of the bank
     - This drawing
     - The drawing of attempt 3
   * - schematic
     - 4.0
     - 3.9
   * - the bank's own extraction
     - 5.0
     - 4.8
   * - Magic's extraction
     - 7.5
     - 6.2

The 13 to 18 CPU minutes of the CI record above were taken two at a time beside a whole CI run. The residual bench at tt
(``signoff sim signoff/caitrimsar.toml residual --corner tt --samples 2``, in a scratch copy with the
bank's ``layout`` and ``extracted`` keys) took 13.0 CPU minutes a sample on the bank's own extraction
and 9.3 on the schematic, run side by side. On Magic's extraction of an earlier drawing it had taken
20.2 CPU minutes a sample, against 11 to 15 on the schematic. The sampler switch sweep (``make
sampler-check``) is not part of CI and took 82 CPU seconds at ss_cold.
