Loose time-step control flips comparator decisions
==================================================

With trtol set back to 7 (``set xtrtol=7`` with KLU), the convert bench at ff_hot read four
of its sixteen code centres 1 LSB low, toggled by one code for 250 ns after power-down
release, and calibration left comparator 1 at coarse code -1. At trtol 1 the same bench
read every code exactly.

To tell a trim that disturbs the other comparators from an integration error, the levels
bench converts the sixteen code centres and sixteen levels a quarter LSB from transitions
of comparators 5 and 6 with the trim codes forced from static sources, without cal_ctrl.
At ff_hot, with comparator 1 forced to coarse -1 and trtol 7, it read six of the sixteen
centres 1 LSB low (62, 58, 54, 46, 26 and 6, every one a decision of comparator 5 against
half an LSB) and missed quarter-LSB levels by up to 4 LSB (4.75 LSB below zero scale read
code 8, a decision of comparator 3 against 3.25 LSB). An error of 3 LSB (47 mV) is more than
ten times the offset that one coarse step (about 4 mV at ff_hot) adds to comparator 1
itself, so it cannot come from that trim, and it points to the integration. Each comparator
decides on a few mV at its input while its first-stage outputs swing by volts in the same
few tens of ps, and with trtol 7 the local truncation error allowed on those nodes is of
the order of the input itself.

The fix is to keep trtol at 1 in every deck that judges a code, the d_cosim benches by
ngspice's own rule and the forced-trim benches by ``option trtol=1``.

The runs at trtol 1 settle it. The levels bench at ff_hot with comparator 1 forced to coarse
0 and to coarse -1 read all 32 levels exactly at both codes, and the two runs gave the same
code for every level, so a one-step trim on comparator 1 does not disturb the decisions of
comparators 2 to 6 by even a quarter LSB:

.. list-table::
   :header-rows: 1

   * - Run (KLU, trtol 1)
     - Code centres
     - Quarter-LSB levels
     - CPU minutes
   * - ``signoff sim signoff/caitrimsar.toml levels --corner ff_hot --at fclk=40e6 --at klu=1 --at coarse1=0``
     - 0 LSB
     - 0 LSB
     - 19.7
   * - ``signoff sim signoff/caitrimsar.toml levels --corner ff_hot --at fclk=40e6 --at klu=1 --at coarse1=-1``
     - 0 LSB
     - 0 LSB
     - 18.6

The margin bench, with coarse +15 and -15 on comparators 1 and 2, also read its eight
quarter-LSB levels exactly at ff_hot, and after power-down release it gave code 58 at every
conversion, with no toggling, from 24.75 ns on (``signoff sim signoff/caitrimsar.toml margin``,
its ff_hot run). The misread levels and the toggling after release seen at
trtol 7 were therefore integration error, and at ff_hot the converter's error stays under a
quarter LSB at every level tried. No deck that judges a code sets trtol above 1.
