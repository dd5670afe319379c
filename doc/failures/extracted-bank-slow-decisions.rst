Slow decisions on the extracted bank
====================================

Once the bank was drawn symmetric (failure note "Wrong decisions on the first extracted bank"), its
extraction was still far slower than the schematic. With the delay bench at ss_cold and -40 C
(``signoff sim signoff/bank.toml delay --corner ss_cold --at temp=-40``), comparators 1 to 4 took 3.1
to 3.3 ns, and comparators 5 and 6 never fired inside the conversion window. The schematic takes
0.97 ns. The first drawing had put every device in its own 1.5 um slot along one 280 um row, with
a single channel of tracks between the pfets and the nfets. Each latch output then carried 44 fF
of wiring and each gain-stage output 49 fF, against about 15 fF of device load, and every nfet
terminal of a net routed near the pfets climbed the whole channel.

A stage-by-stage trace of comparator 1 showed where the time went. The tail to first-stage step
took 680 ps against 270 ps on the schematic, and the first stage to gain-stage step 618 ps against
250 ps. The first-stage outputs carried about 15 fF of wiring on about 9 fF of device load. Wider
spacing between the tracks did not help: the longer stubs cost more than the spacing saved.

These changes brought the slowest comparator at ss_cold and -40 C to 2.33 ns, each measured with
the same run:

.. list-table::
   :header-rows: 1

   * - Change
     - Comparator 1
   * - one band with a channel above and below it; every terminal goes only to its own side, and
       nets with terminals on both sides join through one metal3 connector
     - 2.71 ns
   * - pairs twisted exactly on the axis; each mirrored pair keeps its own span
     - 2.39 ns
   * - core halves stacked, hanging and standing devices sharing x ranges; slice 282 um to 208 um
       long; first stage and latch outputs next to the band
     - 2.32 ns
   * - tracks, stubs, shields and connectors at minimum width, full pads only at the vias
     - 2.04 ns
   * - first-stage connectors at the islands' outer ends, next to their gain nfets
     - 1.99 ns, all six comparators fire, slowest 2.33 ns

With these changes the delay bench at ff_hot and 125 C read two wrong decisions (comparators 5 and 6
in the second conversion), and a residual run at tt with no mismatch read a -2.95 mV offset before
trim. The first-stage outputs were unequal: firstp, on the outer A fingers, carried 11.2 fF of wiring
and firstn 10.5 fF. With firstn's lower track run on 4 um toward the axis both carried 11.2 fF and the
ff_hot run read no wrong decision, but the added load put comparator 6 at ss_cold and -40 C outside
the conversion window again (comparator 1 2.05 ns). The track now runs on 2 um (firstn 10.8 fF). At
that length, ff_hot and 125 C read no wrong decision (0.64 ns) and ss_cold and -40 C 2.39 ns with all
six comparators firing.

The margin at ss_cold is small. At ss_cold and -40 C comparator 6 decides about 0.5 ns after the bench samples
the outputs (18.5 ns), so the bench's count of wrong decisions reads 1 there, although every decision
that the bench times has the right sign. The converter's conversion time at ss_cold will grow to match.
Drawing the fine-trim legs and the latch with shared diffusion would cut the gain-stage wiring
further, since the gate-beside-source contact of this script costs every device a slot of its own.
