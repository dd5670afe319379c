Fine trim range and monotonicity, attempt 1: a larger shunt unit and level drivers by weight
===========================================================================================

The circuit of this record is on branch slice (commits 24c63b8 to 6924031), kept on main's history
through a merge that leaves main's tree unchanged; main still has the fine trim of the previous
drawing, whose faults are review case M1.

The balanced MOS-capacitor shunts of 0.42 um a finger moved the trip point over 2.75 mV at ss_cold
against the 4.0 mV of 1.3 coarse steps, and in part 2 of the trim bench every other fine code
repeated the code before it (failure note "Fine trim weights set by wiring, and a common-mode load
that moved with the code").

What changed
------------

- Every shunt finger is 0.84 um wide instead of 0.42 um, so that the channels outweigh the wiring
  of the gain nodes (commit 619309b).
- Every level that holds shunts on comes from an inverter whose pull-down has one 0.84 um finger
  for each shunt finger, and the add shunts take a second inverter in place of the NAND2's series
  pull-down (commit f2e0b4b, failure note "Fine trim weights lost to weak level drivers").
- The comparator's own speed-ups of the same commits (wider fire inverter, ready NOR and driver,
  low-Vt gain nfets) change the gain stage that the shunts load.

Figures reached
---------------

Part 2 of the trim bench on the extracted bank at f2e0b4b (``signoff sim
signoff/caitrimsar.toml trim --corner CORNER --at part=2``). CPU minutes are the user time of the
whole command on the shared machine, three runs at a time:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - map gap over +-40 mV (row map_gap, at most 2.99 mV)
     - 0.70 mV
     - 1.00 mV
     - 0.85 mV
   * - fine shift at -15 and +15
     - -2.10 mV, +1.35 mV
     - -14.30 mV, +13.85 mV
     - -36.00 mV, +33.85 mV
   * - coarse shift at -15 and +15
     - -42.40 mV, +43.35 mV
     - -42.40 mV, +44.20 mV
     - -43.60 mV, +45.80 mV
   * - largest coarse step
     - 3.20 mV
     - 3.30 mV
     - 3.20 mV
   * - well settling after the pd release
     - 70.78 ns
     - 60.98 ns
     - 51.06 ns
   * - forward bias (row forward_bias, at most 0.3 V)
     - 0.214 V
     - 0.218 V
     - 0.228 V
   * - CPU minutes
     - 23.4
     - 27.8
     - 26.6

The map gap is met at every corner, but the fine shifts are not yet a measurement of the design.
Within each slice's block of five codes every other search returned the trip point of the search
before it, at every corner, and the cause was the bench's chained search meeting a well kicked by
the code change (failure note "Fine codes that repeated the code before them"). The searches that
started settled, the first code of each block, give about 0.15 mV a code at ss_cold, 1.0 mV at tt
and 2.25 mV at ff_hot, and on the schematic at ff_hot the weights 2, 4 and 8 are worth 2.1, 4.2 and
8.7 times weight 1. Part 1 was not run on this bench.
