Conversions at ss_cold still end after 85% of the phase
=======================================================

With the forced decision in every bit (commit c1adb2c), the transitions bench at ss_cold and
40 MS/s reads every code within 1 LSB and finishes every conversion, but done rises later than 85%
of the 21.25 ns conversion phase in most of its conversions.

.. list-table::
   :header-rows: 1

   * - Run
     - Levels
     - error_lsb
     - unfinished
     - slowest_done_pct
   * - ``transitions --corner ss_cold --at fclk=40e6 --at group=1``
     - comparators 1 to 3
     - 1
     - 0
     - 89.5
   * - ``transitions --corner ss_cold --at fclk=40e6 --at group=2``
     - comparators 4 to 6
     - 1
     - 0
     - 88.4

Cause: the time of the conversions that decide normally. A copy of the first run with every fire,
ready and late saved (a scratch copy of the run with those nodes saved) shows that conversions with no slow bit
(32.25, 8.25 and 48.25 LSB) end 18.34 to 18.42 ns after the clock falls, and the settling conversion
at the centre of code 31, where bits 2 to 6 all decide 1 and none is slow, at 19.06 ns. A normal bit
takes 1.5 to 2.0 ns from fire to ready and 0.73 to 0.87 ns from ready to the next fire, and conv to
fire1 takes 1.33 ns. The forced decision caps the slow bit at 3.47 to 3.56 ns from fire to fire, and
the slowest conversion of the bench (47.75 LSB, 19.07 ns) is one whose bit 2 decided just before its
deadline. No choice of deadline can bring these conversions under 18.06 ns, since the conversions
without a slow bit are already over it.

Fix: a shorter normal bit at ss_cold. The comparator's fire inverter, ready NOR, ready driver and
gain nfets were made faster (commit 3788e1a, layout notes, section "Faster comparator step"), which
brought the slowest decision of the delay bench at ss_cold and -40 C from 2.01 ns to 1.64 ns. The
deadline was kept. The transitions bench at ss_cold then reads every code within 1 LSB, every
conversion finished, and the slowest conversion of the quarter-LSB levels at 80.4% of the phase for
comparators 1 to 3 and 78.2% for comparators 4 to 6 (``signoff sim signoff/caitrimsar.toml
transitions --corner ss_cold --at fclk=40e6 --at group=1,2``, commit 3788e1a).
