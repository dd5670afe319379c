Trim bench at ss_cold on the extracted bank, attempt 2: one ready threshold
===========================================================================

Attempt 1 gave a slow decision a second cycle, but its flop could be left in an unknown state by a
ready edge caught between the two thresholds of the helper's bridge (attempt record "Trim bench at
ss_cold on the extracted bank, attempt 1").

What changed
------------

The six ready signals now pass a bridge of their own with a single threshold at half supply, and
both the flop and the helper read that bridge, so they always agree on whether a step is repeated
and the flop has no unknown input. The decisions themselves still pass the helper's bridge. Fire
was still driven by the kit NAND2 of drive 2.

Figures reached
---------------

.. list-table::
   :header-rows: 1

   * - Run
     - Reach
     - Largest fine step
     - Forward bias
     - CPU minutes
   * - ``signoff sim signoff/caitrimsar.toml trim --corner ss_cold``
     - 42.5 mV
     - 0.40 mV
     - 0.218 V
     - 9.5
   * - ``signoff sim signoff/caitrimsar.toml trim --corner tt``
     - 45.3 mV
     - 1.15 mV
     - 0.250 V
     - 10.1
   * - ``signoff sim signoff/caitrimsar.toml trim --corner ff_hot``
     - 51.1 mV
     - 2.40 mV
     - 0.219 V
     - 11.8

No miss and no clip was raised, and every row is met at every corner. A scratch copy of the ss_cold
run with every comparator's outputs saved (9.8 CPU minutes) gave the same figures. It extended 11
decision cycles, and the slowest decision took 9.3 ns, so each had more than 7 ns to spare. The only
cycles in which a comparator was still open at the read without an extension were the result cycles
at the ends of three searches, which the helper does not use.

At tt the forward bias rose from 0.213 V to 0.250 V. A scratch copy of the tt run with the inverter
of drive 2 back in place of the NAND2 and no extension (9.4 CPU minutes) read exactly the figures of
the CI run (45.75 mV, 1.35 mV, 0.213 V), so the single threshold moved nothing. A probe run of the
first 60 cycles at tt extended no cycle, and its largest forward bias, 0.250 V on welln of every
slice, came at the step from coarse -15 to coarse 0 (551.7 ns). The new code reaches the tap
selects 0.6 ns after clk rises and pulls welln down by 37 mV for a moment, and the NAND2 of drive 2,
with two nfets in series, pulls fire down about 0.15 ns later than the inverter did, so the tail had
not yet fallen when welln dipped.
