Trim bench at ss_cold on the extracted bank, attempt 3: the inverter's reset edge, and a longer run
=================================================================================================

Attempt 2 met every trim row at every corner, but at tt its NAND2 of drive 2 let the forward bias
rise from 0.213 V to 0.250 V, an effect of the bench's own fire gate and not of the bank (attempt
record "Trim bench at ss_cold on the extracted bank, attempt 2").

What changed
------------

- Fire is driven by the kit NAND2 of drive 4 (sky130_fd_sc_hd__nand2_4). Its two series nfets of
  2.6 um each pull down as hard as the 1.3 um nfet of the inverter of drive 2 that drove fire
  before the extension, so the reset edge is back where it was. The firing edge comes through four
  1 um pfets instead of two.
- The run is 270 cycles long instead of 240. The first ss_cold run with drive 4 extended about 17
  decisions, which pushed the pd release to 2333 ns, and the post script stopped on "wellp1 was
  still moving when the run stopped", with 7 reads after the release (9.2 CPU minutes). That run's
  waveforms gave a reach of 42.65 mV, a largest fine step of 0.60 mV and a forward bias of 0.233 V.

Figures reached
---------------

.. list-table::
   :header-rows: 1

   * - Run
     - Reach
     - Largest fine step
     - Forward bias
     - CPU minutes
   * - ``signoff sim signoff/caitrimsar.toml trim --corner ss_cold``
     - 42.65 mV
     - 0.60 mV
     - 0.233 V
     - 11.1
   * - ``signoff sim signoff/caitrimsar.toml trim --corner tt``
     - 45.6 mV
     - 1.20 mV
     - 0.215 V
     - 11.6
   * - ``signoff sim signoff/caitrimsar.toml trim --corner ff_hot``
     - 51.4 mV
     - 2.50 mV
     - 0.217 V
     - 12.4

Every row is met at every corner, and no run raised miss or clip. The same decks without the
extension, with the inverter of drive 2 (scratch copies of the tt and ff_hot runs of attempt 2,
9.4 and 10.7 CPU minutes), read 45.75 mV, 1.35 mV and 0.213 V at tt, the figures of the CI run, and
51.65 mV, 2.40 mV and 0.217 V at ff_hot. Against them every trip point of this attempt lies within
0.25 mV at both corners. The largest fine step at tt is the backward step from fine +7 to +8, which
reads 1.20 mV because the trip point at +7 moved by 0.15 mV. At ff_hot it is the step from -8 to -7,
2.50 mV against 2.40 mV, which leaves 0.49 mV to the limit. Both moves are a few steps of the
search. We take them to come from the faster firing edge of the NAND2 of drive 4, whose pull-up is
twice that of the inverter, or from the few extended cycles, but no run has separated the two.
