Both halves of a bit set by a slow decision
===========================================

At ff_hot, levels a few hundredths of an LSB above a transition of comparators 2 to 5 read up to 12
LSB high on a nominal bank. Scratch runs copied from the margin bench (trim codes forced to zero,
each level converted after one at 2.62 LSB, the chain of 87fa795) gave these codes.

.. list-table::
   :header-rows: 1

   * - Level (LSB)
     - 60.002
     - 60.005
     - 60.01
     - 60.02
     - 56.005
     - 56.01
     - 44.01
     - 48.01
   * - Code, chain of 87fa795
     - 63
     - 63
     - 63
     - 60
     - 63
     - 63
     - 46
     - 48

The runs are ``build/signoff/fineA_ff`` and ``build/signoff/fineB_ff``. In that set of runs the
levels 60.05 to 60.17 read right, so the window there sits a little lower than in the runs that first
showed the case, but the cause is the same.

Cause: at 60.002 LSB comparator 4 took about 0.7 ns to decide, and its ready output rose while
outp4 and outn4 were both still near 1.15 V (1.17 V and 1.13 V). Both set gates NAND3(rdy, out, cv)
saw a high input, so sbp4 and sbn4 both fell, and qp4 and qn4 both latched (1.92 V and 1.90 V).
Both switch drivers then went high, which closed bp2 to vrefp and to vrefn at once, and the pair
settled at 0.29 V, the same as parked. The fire of comparator 5 comes from gp4 or gn4, so it rose
0.1 ns later as usual, and every later comparator saw the residue as if bit 4 had not switched.
qp4 read 1, so the code came out 63.

Fix: the two set gates of a bit are NAND4 gates that each take the other's output, so they form a
cross-coupled pair and only one half can set. A reference switch is driven only by its own half with
the other half clear, xp = NAND3(qp, drive, qnb) and likewise xn, so a bit that still ends with both
halves set drives neither reference and fires nothing. drive = NOR3(cvb, cvp4, cal) is made once for
the chain and takes the place of the cvs and calb inputs of those gates, so their stacks stay three
high. The next comparator is still fired from the switch gates gp and gn, one NOR and two NANDs after
the switch moves, as before. The chain grows by 30 devices for this (24 in the set gates and 6 in
the drive gate), from 619 to 649.

The fix costs some delay on the normal fire path, since the set gates have one more nfet in their
stack and one more gate on their outputs. With set gates of 0.84 um nmos, the median time from rdy k to
fire k+1 at ff_hot grew by 17 to 38 ps a bit (379, 355, 350 and 373 ps for bits 1 to 4 before, 417,
388, 376 and 390 ps after, runs ``build/signoff/fineA_ff`` and ``build/signoff/vA_ff``), and the
margin bench at ss_cold on that circuit left its level at 38.75 LSB unfinished when the clock rose, so
it read 39. The set gates' nmos are now 1.26 um. A scratch copy of the margin bench's first eleven
conversions at ss_cold (``build/signoff/mss_wide``) then finishes every conversion with the right code,
the slowest (38.75 LSB) raising done 18.59 ns after the clock falls, 0.2 ns before the phase ends, and
the level at 39.25 LSB at 18.52 ns where it took 18.69 ns with the narrower gates.

With the fix and the release fix, every level read within 1 LSB at ff_hot. These runs had the set
gates at 0.84 um; the logic is the same with the wider gates.

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - Levels (LSB) and codes
     - Worst error (LSB)
   * - ff_hot
     - ``build/signoff/vA_ff``
     - after 2.62 each: 60.05 60, 60.10 60, 60.17 60, 56.10 56, 56.17 56, 48.17 48, 44.17 44,
       60.005 60, 56.005 56, 44.01 43
     - 1
   * - ff_hot
     - ``build/signoff/vB1_ff``
     - 60.03 60, 59.97 60, 60.10 60, 59.90 59, 60.25 60, 59.75 59, 56.03 56, 55.97 56, 56.10 56,
       55.90 55, 56.25 56, 55.75 55
     - 1

The offsets around 48 and 44 LSB at ff_hot, and the whole set at tt and ss_cold, are not run yet.
