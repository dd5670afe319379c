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

Fix: not found yet. The rows of the convert and margin benches at ss_cold are listed as open. The
step from one comparator's ready to the next one's fire is the part that can shrink without
touching the drawn bank.
