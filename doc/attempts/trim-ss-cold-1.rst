Trim bench at ss_cold on the extracted bank, attempt 1: a second cycle for a slow decision
=========================================================================================

The trim bench at ss_cold flagged a comparator that had not decided within its cycle (failure note
"Trim bench at ss_cold: a decision missed its cycle on the extracted bank"). Near the trip point the
extracted comparators take up to about 9 ns, and the bench reads them 6.1 ns after fire at its
100 MHz pacing.

What changed
------------

- The trip-search helper has a new output, extend, that is high in every decision cycle that it
  would repeat at the same code (a search in its deciding stage with fewer than three repeats).
  The residual and chain residual helpers leave it unconnected.
- In the trim deck a flop of XSPICE gates, clocked by the sample edge, goes high when extend is high
  and a ready is low, and never for two cycles in a row. Its inverted output gates fire through the
  kit NAND2 (sky130_fd_sc_hd__nand2_2, in place of the inv_2), so that fire stays up through the next
  clk high phase and the decision gets about 16.5 ns.
- The flop's ready inputs came from the helper's own bridge (thresholds 0.7 V and 0.9 V).

Figures reached
---------------

``signoff sim signoff/caitrimsar.toml trim --corner ss_cold`` (7.8 CPU minutes) raised no miss, but
the post script stopped on "the search at codes (0, -1) ran out of range", so no row was measured.
From the search at fine code -2 on, every trial read below the trip point up to the top of the
window (+24 mV), and the wells showed no decision kicks from 1.14 us on, so the comparators had
stopped firing and resetting. A scratch copy of the same deck with more nodes saved and a probe
bridge added ran through fine code -1 without the fault. We take it that a ready edge caught between
the bridge's two thresholds put the flop in its unknown state, which its output bridge drives as
half supply on the NAND2, so that fire never fell and the latches held their last decision. This
was not seen in a waveform, because the failing run saved no fire or ready.
