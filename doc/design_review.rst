Design review
=============

The plan was reviewed twice before transistor work started. The first review worked concrete cases
through the plan by hand (headroom, range, mode changes, budgets and CI time) and gave findings F1 to
F12. A second reading of the plan and the specification gave cases R1 to R3. Every finding changed
the design or its benches, and none eased a limit of the specification. The last column names the
bench or test that shows the fix, and says when that evidence is still to come.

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
     - sampler on-resistance sweep at ss_cold (``make sampler-check``, now); convert bench at ss_cold
       (runs in CI, not met yet)
   * - F2
     - Bit latches that drove the reference switches through track pulled each plate toward its old
       reference, tens of LSB wrong after a large input step.
     - breaks any moving input
     - Reference and park drive gated by the convert phase; the latches hold only the code.
     - convert bench, one conversion a level, levels alternating between halves of the range (now)
   * - F3
     - Without mismatch the wake-up bench calibrates near code zero, where wells sit at vdd as in
       power-down, and one lucky code could count as the first valid one.
     - wake-up row passes while the circuit fails
     - A valid code starts an unbroken run equal to the code before power-down; the trim bench
       releases pd at the largest coarse code.
     - convert bench first_valid_ns (now); trim bench well_settle_ns (now)
   * - F4
     - pd or reset during calibration drove the kept codes to a rail.
     - breaks the function after such a sequence
     - The search runs in working registers and commits at the end; pd and reset abort it.
     - cal_ctrl self-checking test (now); full logic bench around the model (later)
   * - F5
     - An overrunning comparator left zeros that were read as decisions, in calibration and conversion.
     - costs residual margin; breaks conversion on overrun
     - A step with done low is repeated up to three times, then the search aborts with fail and keeps
       the old codes; in conversion the first undecided bit reads 1 and the later ones 0.
     - cal_ctrl self-checking test (now); ready chain cut-short conversion (block run, now)
   * - F6
     - Kick charge of earlier comparators lifts the floating top plates by 35 to 55 mV, which a delay
       bench at fixed vcmt never sees.
     - costs delay margin
     - vcmt 0.35 V; the delay bench ties the bank's inputs on floating 350 fF plates and fires in order.
     - delay bench (now)
   * - F7
     - A gated ready-chain supply let the reference switch drivers float, turning vrefp switches on in
       power-down (up to 0.3 mA at ff_hot).
     - breaks pd_current
     - Always-on last stages hold every reference switch open in power-down.
     - convert bench pd phase at ff_hot, currents printed apart (now)
   * - F8
     - CI as first planned needed about 590 CPU-minutes.
     - breaks the CI time
     - One convert run a corner gives every converter figure; trip points come from searches inside one
       transient; four residual samples.
     - CPU time per bench recorded in the CPU time note (now)
   * - F9
     - Binary current legs at minimum size run backwards on a third of the comparators.
     - fine step can fail under mismatch
     - Fine trim by switched capacitive shunts.
     - trim bench fine_step_mv; residual bench over four samples (now)
   * - F10
     - The MIM unit is 9.24 fF (11.2 fF at high C), not 8 fF, so the sampling budget overran.
     - costs margin
     - Switch sizes rest on 11.2 fF units.
     - sampler on-resistance sweep at ss_cold (now); model DAC weights (later)
   * - F11
     - The trimmed well's own junctions kick it up during a decision and cancel much of the coarse reach.
     - can break trim_range at ss_cold
     - About 0.3 pF from each well to vdd; reach measured while the comparators fire.
     - trim bench range_mv (now)
   * - F12
     - One settling cycle a coarse step left 26% of the step unsettled at the decision.
     - breaks residual offset
     - Programmable settling cycles, default 2.
     - residual bench with the default settling (now)
   * - R1
     - The settling budget covered one well, but six wells share a tap; with all six on tap 12 and no
       wait before the fine search, the first fine decision saw most of the last coarse step.
     - costs up to 4 mV of residual offset
     - The string is sized for six wells on one tap, and the coarse settling cycles are repeated before
       the first fine decision.
     - trim bench well_settle_ns at the largest code; cal_ctrl self-checking test (now)
   * - R2
     - Six near-zero decisions in one serial calibration cycle can overrun every repeat, and the plan
       did not say what follows the third repeat.
     - corrupts later trims
     - In calibration the ready chain fires all six comparators together, so each has the whole low
       phase; after the third failed repeat the search aborts, flags fail and keeps the old codes.
     - cal_ctrl self-checking test (now); residual through the ready chain (later)
   * - R3
     - The wake-up row never collapsed the ready chain's gated rail nor moved a trimmed well, and read
       the pd current before the rail had collapsed.
     - wake-up row passes while a real wake-up fails
     - A pd-driven discharge device on the gated rail; pd current read over the last 100 ns of the
       interval; the trim bench releases pd at the largest coarse code.
     - convert bench pd phase; trim bench well_settle_ns (now); wake-up on a mismatch sample that needs
       large codes (later, listed as open)
