Conversions at ss_cold on the extracted bank, attempt 2
=======================================================

This is the chain of attempt 1 without its early fire1 gate, which stalled the convert bench's time
step (failure note "Early fire1 gate stalls the convert bench's time step"). fire1 is again the
inverter of cvs into the always-on fire driver. To win back part of its start, the four inverters of
the clear delay went from L = 0.3 um to L = 0.2 um, which shortens both the clear pulse and the wait
for cvs. Every other change of attempt 1 is kept:

.. list-table::
   :header-rows: 1

   * - Part
     - Before
     - Now
   * - settling delay after the sense gate onb
     - two inverters, L = 0.2 um
     - none, onb drives the gating NAND t on its top input
   * - fire drivers, pd and signal pfets
     - 2.52 um, L = 0.2 um
     - 5.04 um, signal pfet at L = 0.15 um
   * - gating NANDs yf2 to yf6
     - 0.64 um nfets, cvs on top
     - 1.26 um nfets, t on top
   * - bit latch set pfets, reference NAND3 nfets
     - 0.84 um
     - 1.68 um
   * - always-on reference gate drivers, pd and signal pfets
     - 3.78 um (bits 1, 2), 1.26 um (bits 3 to 5), L = 0.2 um
     - 5.04 um and 2.52 um, signal pfet at L = 0.15 um
   * - park driver pfets on cvb and cvs
     - 2.52 um (groups 16, 8), 1.68 um
     - 5.04 um, 3.36 um
   * - first conv stage
     - 1.68 um and 0.84 um
     - 3.36 um and 1.68 um
   * - clear delay inverters
     - L = 0.3 um
     - L = 0.2 um
   * - done path
     - decb6 nfets 0.42 um, all2 pfets 1.68 um, done pfets 1.26 um
     - 0.84 um, 2.52 um, 2.52 um (signal pfet L = 0.15 um), all2 on top of its NAND

The chain has 619 transistors, 20 fewer than before.

On the scratch bench of attempt 1 (ss_cold, trim code zero, codes 62, 2, 33, 30 and 58), fire1 rose
2.73 ns to 2.78 ns after the clock's fall (3.04 ns before), each step from rdy to the next fire took
0.69 ns to 0.81 ns (1.27 ns to 1.42 ns before), and done rose 17.75 ns to 18.32 ns after the fall,
0.47 ns or more before the clock's rise. The whole DAC was within 1/2 LSB at least 150 ps before each
fire of comparators 2 to 6 and 800 ps before fire1.

Figures reached
---------------

``signoff sim signoff/caitrimsar.toml convert --corner ss_cold --at fclk=40e6`` converts every
level with done high, reads 0 LSB of code error and gives a first valid code 35.6 ns after release.
Over the 16 levels done rises 17.79 ns to 18.42 ns after the clock's fall, so the latest level
(code 22) ends 0.37 ns before the clock's rise. At the level +0.477 V the bits settle at 2.10 ns,
4.87 ns, 7.32 ns, 9.86 ns and 12.53 ns, 2.45 ns to 2.77 ns apart (3.2 ns to 3.4 ns before). The same
run reads 0.403 mW and 0.52 uA in power-down. The run took about 22 CPU minutes.

``signoff sim signoff/caitrimsar.toml margin --corner ss_cold --at fclk=40e6`` reads 0 LSB at the
eight levels a quarter LSB from the transitions of comparators 5 and 6, with coarse +15 and -15
forced on comparators 1 and 2, and a first valid code 35.1 ns after release. Its latest done comes
18.46 ns after the clock's fall.

``signoff sim signoff/caitrimsar.toml standby --corner ff_hot`` reads 4.07 uA with every trim bit set
and 4.03 uA with alternating bits, so the wider always-on drivers add no power-down current to speak
of.

The convert runs at tt and ff_hot on this chain had not finished when this record was written
(more than 51 CPU minutes each at that point).
