Design review
=============

The plan was reviewed twice before transistor work started. The first review worked concrete cases
through the plan by hand (headroom, range, mode changes, budgets and CI time) and gave findings F1 to
F12. A second reading of the plan and the specification gave cases R1 to R3. Every finding changed
the design or its benches, and none eased a limit of the specification. The last column names the
bench or test that shows the fix, with its figure from the schematic at the corner named, and says
where that evidence is still to come.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - F1
     - At ss, 1.62 V, -40 C a transmission gate passes nothing between about 0.65 V and 1.0 V, so a
       window around 0.8 V left the park, input and vrefp switches at threshold (3 LSB of error, tens of
       ns of park time).
     - breaks conversion at ss_cold
     - Signal and reference window moved to 0.05 V to 0.55 V (vcm 0.30 V), carried by the NMOS half
       of each gate.
     - ``make sampler-check`` at ss_cold: worst sampling time constant 0.52 ns; convert bench at
       ss_cold: 0 LSB
   * - F2
     - Bit latches that drove the reference switches through track pulled each plate toward its old
       reference, tens of LSB wrong after a large input step.
     - breaks any moving input
     - Reference and park drive gated by the convert phase; the latches hold only the code.
     - convert bench, one conversion a level, levels alternating between halves of the range: 0 LSB
       at tt, ss_cold and ff_hot
   * - F3
     - Without mismatch the wake-up bench calibrates near code zero, where wells sit at vdd as in
       power-down, and one lucky code could count as the first valid one.
     - wake-up row passes while the circuit fails
     - A valid code starts an unbroken run equal to the code before power-down; the trim bench
       releases pd at the largest coarse code.
     - convert bench first_valid_ns (26.8 ns at tt); trim bench well_settle_ns at coarse +15
   * - F4
     - pd or reset during calibration drove the kept codes to a rail.
     - breaks the function after such a sequence
     - The search runs in working registers and commits at the end; pd and reset abort it.
     - cal_ctrl self-checking test (``make logic-test``); the logic bench around the model comes
       with the model
   * - F5
     - An overrunning comparator left zeros that were read as decisions, in calibration and conversion.
     - costs residual margin; breaks conversion on overrun
     - A step with done low is repeated up to three times, then the search aborts with fail and keeps
       the old codes; in conversion the first undecided bit reads 1 and the later ones 0.
     - cal_ctrl self-checking test; a conversion cut short by the clock in a ready chain block run
       read 110000 with done low
   * - F6
     - Kick charge of earlier comparators lifts the floating top plates by 35 to 55 mV, which a delay
       bench at fixed vcmt never sees.
     - costs delay margin
     - vcmt 0.35 V; the delay bench ties the bank's inputs on floating 350 fF plates and fires in order.
     - delay bench: worst 1.06 ns at ss_cold, -40 C
   * - F7
     - A gated ready-chain supply let the reference switch drivers float, turning vrefp switches on in
       power-down (up to 0.3 mA at ff_hot).
     - breaks pd_current
     - Always-on last stages hold every reference switch open in power-down.
     - convert bench at ff_hot: 7.45 uA in all, vrefp 0.24 nA, currents printed apart
   * - F8
     - CI as first planned needed about 590 CPU-minutes.
     - breaks the CI time
     - One convert run a corner gives every converter figure; trip points come from searches inside one
       transient; four residual samples.
     - CPU time per bench, recorded in the CPU time note (about 250 CPU minutes)
   * - F9
     - Binary current legs at minimum size run backwards on a third of the comparators.
     - fine step can fail under mismatch
     - Fine trim by switched capacitive shunts.
     - trim bench fine_step_mv (2.4 mV at ff_hot, no step backwards); residual bench over four
       samples
   * - F10
     - The MIM unit is 9.24 fF (11.2 fF at high C), not 8 fF, so the sampling budget overran.
     - costs margin
     - Switch sizes rest on 11.2 fF units.
     - ``make sampler-check`` with 11.2 fF units; the model's DAC weights come with the model
   * - F11
     - The trimmed well's own junctions kick it up during a decision and cancel much of the coarse reach.
     - can break trim_range at ss_cold
     - About 0.3 pF from each well to vdd; reach measured while the comparators fire.
     - trim bench range_mv, taken while the comparators fire
   * - F12
     - One settling cycle a coarse step left 26% of the step unsettled at the decision.
     - breaks residual offset
     - Programmable settling cycles, default 2.
     - residual bench with the default settling: at most 1.4 mV over four samples at ff_hot
   * - R1
     - The settling budget covered one well, but six wells share a tap; with all six on tap 12 and no
       wait before the fine search, the first fine decision saw most of the last coarse step.
     - costs up to 4 mV of residual offset
     - The string is sized for six wells on one tap, and the coarse settling cycles are repeated before
       the first fine decision.
     - trim bench well_settle_ns with all six slices at coarse +15; cal_ctrl self-checking test
   * - R2
     - Six near-zero decisions in one serial calibration cycle can overrun every repeat, and the plan
       did not say what follows the third repeat.
     - corrupts later trims
     - In calibration the ready chain fires all six comparators together, so each has the whole low
       phase; after the third failed repeat the search aborts, flags fail and keeps the old codes.
     - cal_ctrl self-checking test; residual offset through the ready chain is still open and listed
   * - R3
     - The wake-up row never collapsed the ready chain's gated rail nor moved a trimmed well, and read
       the pd current before the rail had collapsed.
     - wake-up row passes while a real wake-up fails
     - A pd-driven discharge device on the gated rail; pd current read over the last 100 ns of the
       interval; the trim bench releases pd at the largest coarse code.
     - convert bench pd phase; trim bench well_settle_ns; the wake-up on a mismatch sample that needs
       large codes is still open and listed
