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

The margin at ss_cold was small. At ss_cold and -40 C comparator 6 decides about 0.5 ns after the bench samples
the outputs (18.5 ns), so the bench's count of wrong decisions reads 1 there, although every decision
that the bench times has the right sign. The converter's conversion time at ss_cold will grow to match.
Drawing the fine-trim legs and the latch with shared diffusion would cut the gain-stage wiring
further, since the gate-beside-source contact of this script costs every device a slot of its own.

Long-channel tail switch
------------------------

The tail switch then went from L = 0.15 um to L = 0.2 um (W 4 um) to cut its power-down leakage
(failure note "Power-down leakage of minimum-length pfets"). With that, the same run fired
comparator 1 in 2.19 ns and comparators 2 to 5 in 2.25 to 2.48 ns, and comparator 6 no longer
fired inside the conversion window, so the delay row read no value. A 6 um switch drawn as one device did not fit
under the islands, because its well met theirs.

Each attempt below was measured with ``signoff sim signoff/bank.toml delay --corner ss_cold --at
temp=-40`` on the extracted bank, at 1.3 to 1.5 CPU-minutes a run. Each row adds to the last kept drawing
above it. The rows marked "kept out" were dropped afterwards:

.. list-table::
   :header-rows: 1

   * - Change
     - Comparator 1
     - Slowest
   * - tail switch 6 um, drawn as two 3 um devices mirrored about the axis
     - 2.07 ns
     - comparator 6 does not fire
   * - gain-stage outputs on the lower tracks next to the band (kept out)
     - 2.11 ns
     - comparator 6 does not fire
   * - no supply shields, the shield tracks left empty
     - 1.93 ns
     - 2.45 ns
   * - gain-stage and latch outputs cross the axis below the band only, with a connector of their
       own for each far gate above it
     - 1.91 ns
     - 2.26 ns
   * - fine-trim legs as one multi-finger device for each weight
     - 1.89 ns
     - 2.23 ns
   * - latch outputs crossing in both channels again (kept out)
     - 1.85 ns
     - 2.28 ns
   * - latch outputs crossing in both channels again, and no empty track beside a pair below the
       band (kept out)
     - 1.84 ns
     - 2.66 ns
   * - inputs on the upper tracks next to the band (kept out)
     - 1.97 ns
     - 2.42 ns

The slice shrank from 208 um to 184 um. In slice 1 the wiring on the gain-stage outputs went from
34.5 fF to 20.9 fF, on the latch outputs from 21.9 fF to 18.4 fF and on the first-stage outputs
from 11.2 fF to 9.2 fF (firstp) and from 10.8 fF to 8.8 fF (firstn). With the 6 um tail the bank's sign-off run
on this drawing met the 2.5 ns limit at every corner with the code-zero form of the delay bench,
2.23 ns at ss_cold and -40 C. The tail was put back to 4 um (two 2 um halves) because a wider tail
changes every converter row, and on the delay bench that also fires at coarse +15 and -15 the
drawing now gives 2.52 ns at ss_cold and -40 C, so the row is still open (attempt record "Decision
delay on the extracted bank, attempt 3").

The six comparators share the two floating top plates of the bench, and each one that fires
kicks both plates through the input pair and through the wiring that runs beside the inputs.
Comparator 1 gains little from the later changes, but the later comparators, which see the
disturbed plates, gain or lose much more. The attempts that were kept out show it. With the lower
channel compacted, each input carried 0.47 fF of coupling to the opposite latch output, and
comparator 6 took 2.66 ns. Moving the inputs next to the band put them beside the fire track
(0.5 fF each). In the drawing now each input carries about 1.2 fF of coupling to tail, fire and the first-stage outputs, and
none to the latch outputs. Cutting that coupling further, for example by contacting the input
gates away from the tail contacts, is the next step toward 2.0 ns for the slowest comparator.


Tracks in the order of their cost
---------------------------------

A stage trace on the attempt 3 drawing showed that a femtofarad of wiring costs very different
amounts on different nets: about 23 ps on the first-stage outputs, 17 ps on fireb or rdyb, 11 ps
on the latch outputs and 2 ps on the gain-stage outputs. The tracks had been handed out without regard to it,
rdyb sat fourteen tracks from the band, fireb ran out to the first-stage resets in both halves, and
outn's far-gate connector crossed the band 0.9 um from outp's own connector. With the tracks in the
order of that cost, the resets under the islands and the connectors kept 2 um apart, the same run
gave 2.19 ns at ss_cold and -40 C, and the row is met at every corner (attempt record "Decision delay
on the extracted bank, attempt 4").
