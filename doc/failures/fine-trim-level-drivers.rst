Fine trim weights lost to weak level drivers
============================================

The circuit of this record is on branch slice (commits 24c63b8 to 6924031), kept on main's history
through a merge that leaves main's tree unchanged; main still has the fine trim of the previous
drawing, whose faults are review case M1.

Part 2 of the trim bench on the bank's schematic at ff_hot (``signoff sim signoff/caitrimsar.toml
trim --corner ff_hot --schematic --at part=2``, commit 24c63b8, balanced MOS-capacitor shunts of
0.42 um a finger) read fine steps of about 2.1 mV a code, but the steps where a carry reaches a
larger weight fell short: 1.2 mV from 3 to 4 and from 11 to 12, and -0.7 mV from 7 to 8, on both
signs. The codes add up (code 12 reads the sum of codes 8 and 4 within 0.2 mV), so each weight had
a fixed share of its own, and the weights 2, 4 and 8 were worth 1.9, 3.5 and 6.0 times weight 1
instead of 2, 4 and 8.

Cause
-----

An on shunt has its channel inverted, and as the gain node falls in a decision that charge leaves
through the shunt's source and drain into its level. Every level had the same minimum driver, an
inverter's 0.42 um pull-down for the keep shunts and the NAND2's two 0.42 um pull-downs in series
for the add shunts. The level then followed the gain node for part of the fall, more so the more
fingers it held, and the larger weights lost part of their capacitance. The add shunts, on the
weaker series pull-down, lost more than the keep shunts of the same weight.

Fix
---

Every level that holds shunts on now comes from an inverter whose pull-down has one 0.84 um finger
for each shunt finger on that level (1, 2, 4 and 8 fingers). The add shunts take a second inverter
after movep or moven in place of the NAND2's output. The pull-ups stay minimum at L = 0.2 um,
because a high level only holds shunts off. With this decode and the shunts doubled to 0.84 um a
finger (commit f2e0b4b), the same run reads 3.9 mV to 4.25 mV a code, 4.55 mV and 4.65 mV at the
carries into weight 4 and 5.25 mV at the carry into weight 8, with no backward step:

.. list-table::
   :header-rows: 1

   * - Weight
     - Share at 24c63b8
     - Share at f2e0b4b
   * - 2
     - 1.9
     - 2.1
   * - 4
     - 3.5
     - 4.2
   * - 8
     - 6.0
     - 8.7

Shares are the trip shift of the weight alone over that of weight 1 (schematic, ff_hot).
