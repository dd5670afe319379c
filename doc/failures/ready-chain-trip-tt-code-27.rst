Code 27 at comparator 1's trip point at tt
==========================================

The trip bench at tt (``signoff sim signoff/caitrimsar.toml trip --corner tt --at fclk=40e6 --at
comparator=1``, commit c1adb2c) calibrates the bank, then
searches comparator 1's trip point to within 7.5 uV. Every level read 31 or 32 except 1.2800 mV,
within 7.5 uV of the trip point, which read 27, 5 LSB low. No conversion was left unfinished. The
same search at ss_cold for comparators 1 and 6, and at tt for comparator 6, read within 1 LSB.

A copy of the run with the chain's nodes saved (a scratch copy, same deck and
figures) shows the failing conversion, with times from fire1:

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - Event
   * - 0.86
     - outp1 and outn1 both cross half the supply, the comparator still undecided
   * - 1.32
     - rdy1 rises while both outputs are high
   * - 1.58 to 1.98
     - sbn1 falls, qn1 sets, gn1 rises: bit 1 decides 0
   * - 1.94
     - late1 rises, blocked by sbn1 as intended
   * - 2.13
     - outn1 falls: the comparator resolves to 1
   * - 2.50 to 2.68
     - sbn1 rises again, so sbp1 falls (rdy1 and outp1 are high) and qp1 sets too
   * - 3.03 to 3.38
     - with both halves set, gn1 falls and fire2 falls while comparator 2 is deciding

Cause: each set gate is blocked only by the other half's set gate sb, which follows the comparator's
outputs. The set gates arbitrate between two outputs that rise together, but once one half has
latched, nothing keeps the other half from setting when its own output is the one that stays high.
A comparator that first raises both outputs and then lets the wrong one fall does exactly that. This
hole is in the exclusive halves as they were made (failure note "Both halves of a bit set by a slow
decision"); the forced decision plays no part in this conversion, since rdy1 and outp1 alone set
the p half. The bit then drives neither reference, its plates float part way, fire2 falls while comparator 2
is deciding, and the later bits decide on a wrong residue.

Fix: each set gate is blocked by the other half's latch as well as by its set gate, sbp =
NOT(cv · sbn · qnb · (rdy · outp + late)) and sbn = NAND5(rdy, outn, cv, sbp, qpb), so that a half
that has latched keeps the other clear for the rest of the conversion (commit 4f318c4). A comparator
that changes its mind after one half has latched then costs at most 1 LSB, as a forced decision
does, since its residue is tiny. The same search at tt for comparator 1 then read within 1 LSB, trip
bracketed to 7.5 uV, every conversion finished (``signoff sim signoff/caitrimsar.toml trip --corner
tt --at fclk=40e6 --at comparator=1``, commit 4f318c4, 14 CPU minutes).
