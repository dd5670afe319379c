Conversions at ss_cold not finished on the extracted bank
=========================================================

With the converter's configuration on the bank's own extraction, the convert bench at ss_cold and
40 MS/s (``signoff sim signoff/caitrimsar.toml convert --corner ss_cold --at fclk=40e6``, 30.4 CPU
minutes) calibrated normally, every calibration step raising done 4.8 to 6.3 ns after the clock's
fall. Every conversion after it ended with done low, so the post script stopped on the first level
and no row of the bench was measured.

The bits follow each other about 3.0 to 3.3 ns apart. At the level +0.477 V, d5 settles 2.0 ns after
the clock's fall, then d4 at 5.0 ns, d3 at 8.0 ns, d2 at 11.0 ns and d1 at 14.3 ns, and comparator 6
has not decided when the clock rises at 18.75 ns, so d0 is set by the undecided-bit rule. On the
schematic the same bench converts every level with done high. The extracted comparator needs 2.19 ns
for decision and ready at 8 mV there, against 1.0 ns on the schematic, and the ready chain adds its
settling delay and switch drive to every step, so six steps no longer fit in the 18.75 ns of the
conversion phase.

The kick cancellers that were added to the slice afterwards make it slower still. With them the
same run (33.3 CPU minutes) again converted no level with done high, and the bits follow each other
3.2 to 3.4 ns apart, because the cancellers load fireb.

Fix: the step from one comparator's ready to the next comparator's fire is shorter, and the bank is
unchanged. A probe of the chain at ss_cold showed that this step took 1.27 ns to 1.42 ns, that the
always-on fire driver alone took a third of a nanosecond to lift the extracted fire net, and that
the DAC was within 1/2 LSB at least 450 ps before each fire, so the two settling inverters were more
delay than the plates need. They were removed, and the fire drivers, the reference gate path, the
park drivers and the done path were widened. fire1 still waits for the clear delay, whose inverters
went from L = 0.3 um to L = 0.2 um (attempt records "Conversions at ss_cold on the extracted bank",
attempts 1 and 2). On a scratch copy of the bench the step now takes 0.69 ns to 0.81 ns. In
``signoff sim signoff/caitrimsar.toml convert --corner ss_cold --at fclk=40e6``, at the level +0.477
V d5 settles 2.10 ns after the clock's fall, d4 at 4.87 ns, d3 at 7.32 ns, d2 at 9.86 ns and d1 at
12.53 ns, and done rises 17.79 ns to 18.42 ns after the fall over the 16 levels, so the latest
conversion ends 0.37 ns before the clock's rise. The same run reads 0 LSB of code error and a first
valid code 35.6 ns after release.

The margin is small. The clear delay is the next place to look: on the scratch bench fire1 still
rises more than 800 ps after the plates have parked to 1/2 LSB.
