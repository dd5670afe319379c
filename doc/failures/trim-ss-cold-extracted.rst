Trim bench at ss_cold: a decision missed its cycle on the extracted bank
========================================================================

In the clean-clone CI run of fd68f65 the trim bench at ss_cold (``trim`` at ss_cold in ``signoff
run signoff/caitrimsar.toml``), on the bank's extraction with the kick cancellers, flagged that a
comparator had not decided within its cycle, so the post script stopped and none of its rows was
measured there. The run printed a forward bias of 0.237 V. At tt the same run read a reach of
45.75 mV, a largest fine step of 1.35 mV and a forward bias of 0.213 V, and the schematic had
decided every step at ss_cold.

Which decision missed
---------------------

We ran a scratch copy of the deck that ``signoff sim signoff/caitrimsar.toml trim --corner
ss_cold`` writes, with every comparator's outputs and ready saved (13 CPU minutes). The bench
clocks its searches at 100 MHz, fires the comparators while clk is low and reads them at the sample
edge, 6.1 ns after fire rises. All six comparators see the same input and the same trim, and they
decide within 0.03 ns of each other, so all six missed together. The miss came in the first search,
at trim code (0, 0), on its seventh decision: the trial at -1.60 mV, about 0.1 mV below the trip
point, which that search put at -1.50 mV. The four tries at that code took 6.21, 6.56, 6.29 and 6.22 ns from fire to
ready, so none was ready at the read, and after the third repeat the helper took the step as it
was and raised the miss flag at 101.6 ns. The run went on to miss on later searches as well, at
coarse +15 and -15 too, every time on a trial within a few tenths of a millivolt of the trip point,
and the repeats made the sequence so long that the fine search at code +4 had not ended when the
run stopped.

A decision within a few tenths of a millivolt of the trip point takes 4.5 to 9.3 ns on the
extraction at ss_cold and -40 C, against about 2.3 ns at 25 mV. Far from the trip point the
extracted comparator is about twice as slow as the schematic (failure note "Slow decisions on the
extracted bank"), and near it the regeneration time grows as the logarithm of the input, so the
last decisions of every search no longer fit in the 6.1 ns that the bench's 100 MHz pacing
leaves. Repeating the step does not help,
because the input is the same on every try. Calibration, which the trim figures stand for, gives
each decision the whole low phase of the 40 MHz clock (18.75 ns).

Fix
---

The bench now lets a decision that is still open at the sample edge run on through the next cycle,
once, so that it has about 16.5 ns, within the calibration's low phase. The helper raises extend in
every decision cycle that it would repeat at the same code, and a flop of XSPICE gates in the deck
holds fire through the next clk high phase when extend is set and a ready is low. Fire now comes
from the kit NAND2 (drive 4) of clk and the flop's inverted output. A decision that is still open after the
extended cycle is reset and repeated as before, and the miss flag still stops the post script after
the third repeat. Each extension adds a cycle to the sequence, so the run is 270 cycles long instead
of 240.

Three details needed a run each (attempt records "Trim bench at ss_cold on the extracted bank",
attempts 1 to 3):

- The flop's ready inputs must not pass the helper's bridge, whose two thresholds give an unknown
  state between 0.7 V and 0.9 V. A ready edge caught there left the flop unknown, which its output
  bridge drives as half supply, so fire stayed up, the latches held their outputs and every later
  trial read below the trip point. The ready signals now pass a bridge with a single threshold at
  half supply, for the flop and the helper alike.
- The NAND2 of drive 2 pulled fire down about 0.15 ns later than the inverter before it. At tt the
  step from coarse -15 to coarse 0 then lowered welln while the tail was still up, and the forward
  bias read 0.250 V instead of 0.213 V. The NAND2 of drive 4 has the inverter's pull-down.
- At ss_cold about 17 decisions are extended, and with 240 cycles the run ended 7 cycles after the
  pd release, before the post script could see the wells settle.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reach
     - Largest fine step
     - Forward bias
     - CPU minutes
   * - ss_cold
     - 42.65 mV
     - 0.60 mV
     - 0.233 V
     - 11.1
   * - tt
     - 45.6 mV
     - 1.20 mV
     - 0.215 V
     - 11.6
   * - ff_hot
     - 51.4 mV
     - 2.50 mV
     - 0.217 V
     - 12.4

Each row is ``signoff sim signoff/caitrimsar.toml trim --corner CORNER``. At ss_cold the fine code
moves the trip point by less than the search's step of 0.05 mV a code: every trip point from fine
code -8 to +8 lies between -2.15 mV and -1.45 mV, so the largest fine step there is the scatter of
single searches, and 18 of the measured fine steps run backwards. The schematic gave a largest fine step of
0.2 mV at ss_cold too.
