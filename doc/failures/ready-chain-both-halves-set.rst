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
