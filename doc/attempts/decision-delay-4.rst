Decision delay on the extracted bank, attempt 4
===============================================

Only the drawing changed. Every device size is the one of attempt 3, tail switch 4 um at
L = 0.2 um included.

Where the time goes
-------------------

We ran the code-zero conversion of the delay bench on its own, at ss_cold and -40 C, with probes on
the inner nets of comparators 1 and 6 (a scratch copy of the deck that ``signoff sim
signoff/bank.toml delay --corner ss_cold --at temp=-40`` writes, with the other two trim states left
out). On the attempt 3 drawing every step took about twice as long as on the schematic:

.. list-table::
   :header-rows: 1

   * - Comparator 1, from fire
     - Schematic
     - Extracted, attempt 3
   * - fireb falls
     - 45 ps
     - 127 ps
   * - first-stage output at half supply
     - 525 ps
     - 1,022 ps
   * - gain-stage output at half supply
     - 623 ps
     - 1,212 ps
   * - latch output at half supply
     - 760 ps
     - 1,498 ps
   * - rdyb falls
     - 854 ps
     - 1,806 ps
   * - rdy rises
     - 927 ps
     - 2,001 ps

With every wiring capacitor removed from the extraction, the same run gave 891 ps, so all of the
difference is wiring. Removing the wiring of one group of nets at a time (every capacitor that
touches them, in all six slices) shows what it costs:

.. list-table::
   :header-rows: 1

   * - Nets whose wiring is removed
     - Wiring in one slice
     - Comparator 1 faster by
     - For each fF
   * - first-stage outputs
     - 17.0 fF
     - 395 ps
     - 23 ps
   * - fireb
     - 9.7 fF
     - 175 ps
     - 18 ps
   * - rdyb
     - 10.7 fF
     - 185 ps
     - 17 ps
   * - rdy
     - 4.8 fF
     - 69 ps
     - 14 ps
   * - latch outputs
     - 31.3 fF
     - 346 ps
     - 11 ps
   * - latch stacks and the ready NOR's stack
     - 14.0 fF
     - 101 ps
     - 7 ps
   * - fire
     - 11.5 fF
     - 82 ps
     - 7 ps
   * - inputs
     - 8.5 fF
     - 43 ps
     - 5 ps
   * - tail
     - 8.0 fF
     - 37 ps
     - 5 ps
   * - gain-stage outputs
     - 38.9 fF
     - 76 ps
     - 2 ps

The 5 um gain nfets drive their outputs hard enough that their wiring barely counts, although it is
the most. The input wiring costs comparator 1 little, but without it the first stage of comparator
6 reached half supply 170 ps sooner, since each comparator that fires kicks the shared plates
through that wiring.

What was changed
----------------

- The channel tracks are handed out roughly in the order of that cost. Above the band they now
  run tail, fire, first-stage outputs, latch outputs, gain-stage outputs and inputs (before: tail,
  fire, gain, first stage, latch, inputs). Below it they run tail, rdyb, first-stage outputs,
  fireb, one empty track, latch outputs, gain-stage outputs and fire (before: tail, fireb, fire,
  first stage, latch, gain, with rdyb packed on track 14, so that each of its five stubs crossed
  fourteen tracks).
- The first-stage reset nfets moved from the halves into the row under the islands, next to the
  fire inverter, so that fireb stays under the islands (9.7 fF to 8.5 fF of wiring).
- The main connectors of the gain-stage and latch outputs are placed from their own devices, not at
  fixed distances from the axis. Each far-gate connector stands as near its stub as it can while
  keeping 2 um from every other connector. Before, the connector of outn's far gate ran across the
  band 0.9 um from outp's own connector, which gave about 1.5 fF of the 5.6 fF between the latch
  outputs (4.0 fF now).
- Each net of the first-stage and input pairs covers its own span and the mirror image of its
  partner's, instead of the union of both.
- firstn's lower track runs on 3 um toward the axis (``first_balance``, 2 um before), which brings
  the first-stage outputs to 8.48 fF and 8.23 fF of wiring.

The slice went from 183.55 um by 51.6 um to 183.48 um by 52.8 um (two more tracks below the band).
The same probe run gave these times for the steps, each on top of the one before:

.. list-table::
   :header-rows: 1

   * - Drawing
     - Comparator 1
     - Comparator 6
   * - attempt 3
     - 2.00 ns
     - 2.40 ns
   * - tracks in the order of cost, rdyb next to the band
     - 1.90 ns
     - 2.25 ns
   * - far-gate connectors kept apart from the latch outputs' own
     - 1.87 ns
     - 2.22 ns
   * - mirrored spans for the first-stage and input pairs
     - 1.86 ns
     - 2.21 ns
   * - first-stage resets under the islands, connectors placed from their devices
     - 1.82 ns
     - 2.15 ns
   * - fire between the tail and the first-stage outputs above the band (kept)
     - 1.85 ns
     - 2.19 ns

The last row is the drawing now. The one before it put the first-stage outputs on the track next
to the tail above the band, and Magic's DRC found their metal3 jump at the axis 0.2 um from the
tail's via (met3.2). Fire now sits on that track, which costs about 40 ps. An empty track there
instead gave the same time.

One step was kept out: with the resets moved, the halves shifted 1.5 um away from the axis, and
with the connectors still at fixed distances from it the gain-stage outputs' own connector came
within 0.4 um of the far-gate connector of the other gain output. Their coupling rose from 4.4 fF
to 10 fF. Placing the connectors from their devices removed it.

Figures reached
---------------

``signoff run signoff/bank.toml`` on this drawing (delay bench, 8 mV differential input, worst
comparator and sign of trim code zero and coarse +15 and -15) meets the row at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 125 C
     - Limit
   * - tt
     - 1.06 ns
     - 0.88 ns
     - 2.5 ns
   * - ss_cold
     - 2.19 ns
     - 1.38 ns
     - 2.5 ns
   * - ff_hot
     - 0.66 ns
     - 0.58 ns
     - 2.5 ns

At ss_cold and -40 C the three trim states read 2.19 ns (code zero), 2.14 ns (coarse +15) and
2.19 ns (coarse -15). With coarse -15 the trip point of comparator 6 now lies 6 mV from that of
comparator 1, against 25 mV on the attempt 3 drawing. At code zero comparator 6 fires at 16.9 ns and
is ready at 19.1 ns, after the bench samples its outputs at 18.5 ns, so the bench's count of wrong
decisions still reads 1 there. Every other corner and trim state reads none.
