Gross codes next to transitions at ff_hot
=========================================

The transitions bench converts levels 0.03, 0.1 and 0.25 LSB either side of every comparator's
transitions on the nominal bank with trim code zero, at 40 MS/s. At ff_hot, comparators 1 to 3
(``signoff sim signoff/caitrimsar.toml transitions --corner ff_hot --at fclk=40e6 --at
group=1,2``, folder ``build/signoff/transitions_ff_hot``, commit 535b00f) read these codes wrong:

.. list-table::
   :header-rows: 1

   * - Level (LSB)
     - Code
     - Right code
   * - 31.90
     - 15
     - 31
   * - 16.03
     - 19
     - 16
   * - 15.97
     - 19
     - 15
   * - 47.97
     - 60
     - 47
   * - 47.90
     - 63
     - 47
   * - 55.97
     - 63
     - 55
   * - 55.90
     - 63
     - 55

The other 23 levels of comparators 1 to 3 read right, every level 0.25 LSB from a transition among
them, and every conversion raised done by 41.3% of the conversion phase. In each wrong code the
comparator that decides the transition is right, and the comparators after it decide as if its
reference switches had not yet moved: 47.97 LSB reads 60 (111100), where comparator 2 gave the 0 of
101111 and the later comparators then saw a residue near that of 48. A small residue makes the
deciding comparator slow, and the chain fires the next comparator on its ready, before the bit's
DAC drive has settled (review case M12).

Fix: none yet. The next comparator must fire only after its bit's reference switches have moved.
The bench gets its rows with that fix: every code within 1 LSB, and the slowest done within 85% of
the phase, at every corner.
