Design review
=============

The plan was reviewed twice before transistor work started, and the first circuit once after it
converted at every corner on the schematic (cases L1 to L11), again once the converter's rows
simulated the drawn bank's extraction (cases L12 to L18), and once more on the drawn bank with runs
of cases that the project did not run (cases M1 to M12). The first review worked concrete cases
through the plan by hand (headroom, range, mode changes, budgets and CI time) and gave findings F1 to
F12. A second reading of the plan and the specification gave cases R1 to R3. Every finding changed
the design or its benches except L14 and M1 (the fine trim), which are open, and none eased a limit
of the specification. The last column names the
bench or test that shows the fix, with its figure from the schematic at the corner named unless it
names the extracted bank, and says where that evidence is still to come.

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
     - convert bench first_valid_ns (26.8 ns at tt); trim bench well_settle_ns at coarse +15, a
       printed figure with no row; the row that checks well settling is well_settling (well_step)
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
     - trim bench fine_step_mv (2.4 mV at ff_hot, no step backwards on the schematic, before the
       extraction; the extracted bank has backward steps, L14 and M1); residual bench over four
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
     - Programmable settling cycles, default 3 (2 until the bank was drawn, see L15).
     - residual bench with the default settling; well_step bench on the extracted bank, six wells
       stepped to tap 12 reach 6.64 time constants in the three settling cycles at ss_cold (4.43 in
       two)
   * - R1
     - The settling budget covered one well, but six wells share a tap; with all six on tap 12 and no
       wait before the fine search, the first fine decision saw most of the last coarse step.
     - costs up to 4 mV of residual offset
     - The string is sized for six wells on one tap, and the coarse settling cycles are repeated before
       the first fine decision.
     - row well_settling (well_step bench, six wells stepped to tap 12); trim bench well_settle_ns,
       printed with no row; cal_ctrl self-checking test
   * - R2
     - Six near-zero decisions in one serial calibration cycle can overrun every repeat, and the plan
       did not say what follows the third repeat.
     - corrupts later trims
     - In calibration the ready chain fires all six comparators together, so each has the whole low
       phase; after the third failed repeat the search aborts, flags fail and keeps the old codes.
     - cal_ctrl self-checking test; chain_residual bench, 0.80 mV at tt on one sample (schematic)
   * - R3
     - The wake-up row never collapsed the ready chain's gated rail nor moved a trimmed well, and read
       the pd current before the rail had collapsed.
     - wake-up row passes while a real wake-up fails
     - A pd-driven discharge device on the gated rail; pd current read over the last 100 ns of the
       interval; the trim bench releases pd at the largest coarse code.
     - convert bench pd phase; row well_settling; row wakeup_trimmed, a wake-up with coarse
       +15 and -15 forced on comparators 1 and 2 (see L6)
   * - L1
     - A whole CI run took 295 CPU minutes and 43 minutes on 8 cores, and a repeat with other
       simulations sharing the machine timed out the convert runs at 60 minutes.
     - blocks every later landing
     - The convert bench solves with KLU (35.3 CPU minutes at tt against more than 56 for the sparse
       solver under the same load, same codes and figures); trtol stays at 1 because 7 is not accurate
       at ff_hot. CI now prints the CPU time of every simulation run. Kit inverters off the trim bits,
       device bypass, a 0.5 ns step cap and trtol 2 to 7 were tried next; trtol moved the residual
       bench's trip points by up to 1.25 mV and the deck without inverters stopped on a time step at
       60 MHz, so none was kept. A ready chain redrawn with 447 transistors instead of 639 stopped
       the convert bench on a time step and iterated five times as much, so it was not kept either.
       With the extracted bank, KLU stalled at tt until every node got 1 TOhm to ground (L17). The
       clean-clone CI run of 2d4ade7 then took 34.8 minutes on 8 cores and 230.3 CPU minutes in its
       simulations, with the longest run at 16.40. That leaves 9.7 CPU minutes for a model bench
       and over the 30-minute aim, so it stays listed after four attempts.
     - CPU time record, section "Latest CI run"; attempt records "Convert bench CPU time", attempts
       1 to 4
   * - L2
     - With every trim bit high the slice's trim-decode pfets at L = 0.15 um leaked 10 uA at ff_hot.
     - breaks pd_current for real trim codes
     - Every slice pfet that sits across the supply in power-down (trim decode, pd inverter, tail
       switch, ready driver) and the string's pd inverter use L = 0.2 um.
     - standby bench at ff_hot: 16.1 uA before, 4.20 uA with every trim bit set and 4.16 uA with
       alternating bits after (rows pd_current_trim_ones and pd_current_trim_mixed)
   * - L3
     - Copies made with m share one mismatch draw, so a common-centroid input pair needs separate
       fingers.
     - hides mismatch
     - The input pair is four separate 2 um instances, drawn A B B A with dummies, and they stay four
       devices in the bank's extraction for simulation; the fine legs stay multiplied.
     - LVS of the drawn bank in ``signoff/bank.toml``; residual bench over four samples (schematic)
   * - L4
     - The slice and ready-chain schematics are grids of devices joined by labels.
     - costs review and maintenance
     - Not done in the tree. A redrawing of the ready chain, one gate a line with 447 transistors
       instead of 639, kept the old chain's decisions, but the convert bench at tt stopped on a time
       step with it and iterated about five times as much a time point, so it was not taken (attempt
       record "Convert bench CPU time, attempt 3"). The ready chain is now drawn as one bit cell placed
       six times (M8). The slice is still a grid of devices joined by labels.
     - the ready chain by M8; the slice open
   * - L5
     - Residual offset was read only at the calibration common mode, while later comparators decide
       higher.
     - costs residual margin unseen
     - The residual bench also searches each trip point at the common mode measured for that comparator
       in a conversion (rises of up to 78 mV at tt, 47 mV at ss_cold and 113 mV at ff_hot by comparator
       6 on the extracted bank), and a second bench reads residual offset through the ready chain in
       calibration mode.
     - rows residual_offset_conversion and residual_offset_chain. On the extracted bank at ff_hot
       (``signoff sim signoff/caitrimsar.toml residual --corner ff_hot --samples 4``) two of four
       samples read 4.85 and 3.30 mV, so the row is listed (failure note "Residual offset at the
       conversion common mode on the extracted bank"); the schematic had read at most 2.6 mV
   * - L6
     - The wake-up row never moved a trimmed well nor woke a collapsed chain with trims that matter.
     - wake-up row passes while a real wake-up fails
     - The margin bench forces coarse +15 and -15 onto comparators 1 and 2 (their levels leave those
       comparators more than 100 mV of residue, so the trims do not decide its codes; M4), holds pd for four cycles
       until the gated rail has collapsed (0.40 to 0.45 mV at release) and wakes the converter at
       the centre of code 58.
     - row wakeup_trimmed (``signoff sim signoff/caitrimsar.toml margin``): 27.08 ns at tt, 32.79 ns
       at ss_cold and 24.75 ns at ff_hot, code 58 at every conversion after release, 11.0 to 12.8
       CPU minutes a run
   * - L7
     - The delay row was measured at trim code zero only.
     - costs delay margin unseen
     - The delay bench also fires with coarse +15 and -15 on every comparator, each plate pair offset
       to that comparator's trip point, and prints the worst.
     - delay bench on the schematic: 0.998 ns at ss_cold and -40 C, code zero the slowest in every run
   * - L8
     - A pd pulse between two rising clock edges pulled the wells to vdd while the search went on.
     - breaks residual offset after one short pd
     - pd sets a flop asynchronously, and the next edge aborts the search.
     - cal_ctrl self-checking test, short pd case (fails without the flop)
   * - L9
     - Separate fingers and legs grow the bank, and every bank bench with it.
     - breaks the CPU allowance
     - The bank is simulated on its own extraction, where the fingers of each fine-trim leg and the
       halves of the tail switch are one device with m and the input pair's four fingers stay
       separate: 636 devices with the kick cancellers, as in the schematic, against 930 in Magic's. A delay run at ss_cold
       took 5.0 CPU minutes on it, 7.5 on Magic's and 4.0 on the schematic. The converter's rows
       simulate it too, and a convert run at tt took 35.5 CPU minutes on it against about 31 on the
       schematic.
     - "Comparator bank layout", section "Extraction for simulation"; the conversions at ss_cold
       on the extraction needed a faster ready chain (L13) and the convert bench a shunt (L17)
   * - L10
     - Tap 15 moves with corner and temperature, and at a crossed corner the forward bias margin is
       about 10 mV.
     - eats the forward-bias margin
     - The crossed corners are run once outside CI (``make crossed``).
     - trim bench: 0.233 V at ss, 1.62 V, -40 C with low passives and 0.260 V at ff, 1.98 V, 125 C with
       high passives (crossed-corner record)
   * - L11
     - With trtol 7 the convert bench at ff_hot read four code-centre levels 1 LSB low.
     - dc_inputs and wakeup at ff_hot hang on a hair
     - Forced-code runs with trtol 7 misread by up to 4 LSB, far more than one coarse step. At trtol 1
       the levels bench at ff_hot read all 32 levels exactly with comparator 1 at coarse 0 and at
       coarse -1, with the same code for every level, so the trim moves no decision of the other
       comparators by a quarter LSB and the misreads were integration error. trtol stays at 1 in every deck that judges a code.
     - levels bench at ff_hot (``signoff sim signoff/caitrimsar.toml levels --corner ff_hot --at
       fclk=40e6 --at klu=1 --at coarse1=0``, and ``coarse1=-1``): 0 LSB at the code centres and at the
       quarter-LSB levels; row margin_quarter_lsb (``signoff sim signoff/caitrimsar.toml margin``):
       0 LSB at tt, ss_cold and ff_hot; failure note "Loose time-step control flips comparator
       decisions"
   * - L12
     - On the extracted bank the conversion common mode rose by up to 113 mV at ff_hot, and a trimmed
       trip point moved by up to 4.95 mV with it.
     - breaks residual_offset_conversion at ff_hot
     - Two kick cancellers a slice, pfets of the input fingers' kind with source and drain on fireb,
       take back each comparator's own kick (attempt record "Residual offset at the conversion common
       mode, attempt 1").
     - residual bench on the extracted bank (``signoff sim signoff/caitrimsar.toml residual --corner
       ff_hot --samples 4``): 0.50, 0.55, 2.20 and 0.90 mV; tt 0.55 to 0.60 mV
   * - L13
     - On the extracted bank the six decisions of a conversion at ss_cold no longer fit in the 18.75 ns
       of the conversion phase (3.2 to 3.4 ns a bit).
     - breaks dc_inputs and wakeup at ss_cold
     - The step from a comparator's ready to the next fire went from 1.27 to 1.42 ns down to 0.69 to
       0.81 ns at ss_cold. The two settling inverters of each bit are gone (the 450 ps of DAC
       settling before each fire was measured on the chain before this change; the chain now fires
       from the switch gates, M12), and the fire, reference-gate, park and
       done drivers are wider, with the clear delay at L = 0.2 um.
     - convert bench on the extracted bank (``signoff sim signoff/caitrimsar.toml convert --corner
       ss_cold --at fclk=40e6``): 0 LSB, done at most 18.42 ns after the clock's fall (0.37 ns to
       spare), first valid 35.58 ns; margin bench at ss_cold 0 LSB (attempt record "Conversions at
       ss_cold on the extracted bank, attempt 2")
   * - L14
     - The trim bench at ff_hot on the extracted bank prints 12 fine steps that run backwards (0 to +1
       and +7 to +8 on every comparator, by 0.30 mV and 0.40 mV, nominal devices).
     - costs residual margin
     - Not looked into. No trim run on the extraction before the cancellers exists to compare with.
     - open, trim bench (``signoff sim signoff/caitrimsar.toml trim``): 12 backward steps at tt and
       ff_hot and 18 at ss_cold in the runs of the attempt record "Trim bench at ss_cold on the
       extracted bank, attempt 3"
   * - L15
     - On the extracted bank six wells stepped to tap 12 reach 4.43 time constants at ss_cold in the
       two default settling cycles, against 5.52 on the schematic.
     - breaks well_settling at ss_cold
     - The calibration defaults to three coarse settling cycles, so a calibration takes 28 cycles
       instead of 22. The string already sets about 80% of the time constant, and five time
       constants in two cycles would need about a fifth less string resistance (about 158 uW at tt
       against the 120 uW share).
     - well_step bench on the extracted bank (``signoff sim signoff/caitrimsar.toml well_step
       --corner ss_cold``): 6.64 time constants at 75 ns, tt 8.36, ff_hot 9.96 (attempt record
       "Well settling on the extracted bank, attempt 1")
   * - L16
     - The trim bench read the extracted comparators 6.1 ns after fire, and near the trip point at
       ss_cold they take up to 9.3 ns, so all six missed the same search step.
     - breaks trim_range, fine_step and forward_bias at ss_cold
     - A decision still open at the read runs through one more cycle (about 16.5 ns, within the
       18.75 ns that calibration gives it); the check that every decision was made is unchanged.
     - trim bench on the extracted bank (``signoff sim signoff/caitrimsar.toml trim --corner
       ss_cold``): 42.65 mV, 0.60 mV, 0.233 V; tt 45.6 mV, 1.20 mV, 0.215 V; ff_hot 51.4 mV, 2.50 mV,
       0.217 V (attempt record "Trim bench at ss_cold on the extracted bank, attempt 3")
   * - L17
     - With the extracted bank the convert bench at tt did not finish within 120 CPU minutes. KLU took
       35 Newton iterations a time point while nothing switched, and the margin bench stalled the same
       way at tt and ff_hot on the new ready chain.
     - breaks every convert row at tt and CI's hard stop
     - The convert, margin and levels benches put 1 TOhm from every node to ground (``.option
       rshunt=1e12``), which leaks 1 pA a volt.
     - convert runs before and after at tt, ss_cold and ff_hot with the same codes and power within
       0.6% (attempt record "Convert bench CPU time, attempt 4"); 17.1 to 18.6 CPU minutes a convert
       run and 6.2 to 6.9 a margin run
   * - L18
     - At ff_hot with the new ready chain the first conversion after the power-down release reads
       code 35 for a level at the centre of code 34. The next one reads 34.
     - costs wake-up margin (first valid 49.93 ns against 26.84 ns with the old chain)
     - Every fire and switch driver held off until the gated rail is up (M2).
     - closed by the fix of M2: convert bench at ff_hot in the CI run of ddd2973, first code after
       release right, first valid 19.32 ns (failure note "First code after power-down one high at
       ff_hot")
   * - M1
     - The fine trim hardly works. At coarse code zero the fine codes move the trip point over about
       0.6 mV at ss_cold, 3.9 mV at tt and 9.9 mV at ff_hot, against a coarse step of about 3 mV. The
       weights are set by wiring, and each magnitude switch loads both gain nodes whatever the sign,
       so the common-mode load moves with the code (also L14).
     - breaks the calibration's resolution at ss_cold
     - Balanced low-Vt MOS-capacitor shunts with a keep and an add device a weight and side, level
       drivers sized by weight, drawn mirrored (branch slice, kept on main's history; not in the
       tree).
     - open: on branch slice the map gap is met at every corner (0.70, 1.00 and 0.85 mV), but weight
       1 acts backwards at ss_cold (66 backward steps of 180) and part 1 of the trim bench runs past
       its limit at tt and ff_hot (attempt records "Fine trim range and monotonicity", attempts 1
       and 2)
   * - M2
     - At power-down release gp, gn and fire are NOR(pd, x) with x from the gated rail, which is
       still down, so every comparator fires and both reference switches of a bit close (2.4 mA
       peak, 1.33 pC from vrefp at ff_hot). This is the likely cause of L18.
     - breaks the first conversion after wake at ff_hot; disturbs shared references
     - Every fire and switch driver is held off by hold = NAND(vddg, pdb), buffered on the always-on
       rail, until the chain's rail is up (failure note "Switches and fires at power-down release").
     - row first_code_after_release (convert.first_code_error_lsb at most 0), met at every corner in
       the CI run of ddd2973, with first valid codes at 22.13, 31.64 and 19.32 ns (tt, ss_cold,
       ff_hot); the vrefp charge in the 3 ns after release is under 1e-4 pC at every corner, against 1.33 pC
   * - M3
     - The two halves of a bit latch are not exclusive, so a residue that leaves both latch outputs
       near their metastable level can set both and close both reference switches.
     - a wrong code, up to half the range, near a transition
     - NAND4 set gates that block each other, the reference drive only with exactly one half set,
       and each set gate also blocked by the other half's latch, because a comparator can raise both
       outputs and drop the first one after its half has latched (failure notes "Both halves of a
       bit set by a slow decision" and "Code 27 at comparator 1's trip point at tt").
     - trip bench (``signoff sim signoff/caitrimsar.toml trip --corner tt --at fclk=40e6 --at
       comparator=1``, commit 4f318c4): within 1 LSB, trip bracketed to 7.5 uV, where c1adb2c read 5
       LSB off; row trip_codes for comparators 1 and 6, met at every corner in the CI run of ddd2973
       (at most 1 LSB, no conversion unfinished)
   * - M4
     - No bench converts on a calibrated bank with mismatch, and the convert bench never prints the
       codes that calibration finds.
     - the wake-up and code rows pass while a calibrated part is not tried
     - Every calibration prints its codes (convert, trip, residual through the chain), and the make
       target mismatch converts quarter-LSB levels and a near-Nyquist sine on two mismatch samples at
       each corner after calibration by cal_ctrl.
     - ``make mismatch`` at commit ddd2973 (record "Conversions with mismatch", written by
       benches/mismatch_record.py): every level and sine code within 1 LSB at every corner on both
       samples, no conversion unfinished, slowest at 81.4% of the phase (ss_cold), ENOB 5.86 to 6.33
       bits on transistors
   * - M5
     - done rises 0.33 ns before the capturing edge at ss_cold, and raw pd enters the commit of the
       kept bits.
     - breaks the logic flow's slack once its constraints are true
     - Taken up with the logic's flow. The conversion phase is now 21.25 ns (15% duty), which moves
       done away from the edge.
     - open, with the logic's bench and flow
   * - M6
     - Power rose from 0.32 mW to 0.537 mW on the extracted bank, and one supply fed every block.
     - the power goal and the datasheet
     - A supply for each block in adc_core (sampler with the DAC, bank, chain, string), and the
       convert bench prints each block's power.
     - convert bench at tt on c1adb2c: 0.564 mW, of which the ready chain 0.183 mW; the README
       table lists each block
   * - M7
     - Records claimed more than was run (L13's 450 ps of DAC settling, F9's "no step backwards",
       well_settle_ns as a row, L6's "trims that matter", the README's calibration near code zero).
     - misleads later reviews and the datasheet
     - L13 no longer claims the 450 ps for the present chain, F9 names the schematic it was shown on,
       F3, R1 and R3 name the well_settling row in place of the printed well_settle_ns, L6 says that
       its trims do not decide the codes, and every calibration prints its codes.
     - this table and the README
   * - M8
     - The ready chain was one flat 11,200-line schematic of labels.
     - costs every later review and change
     - One bit as a wired xschem leaf (ready_bit), placed five times with a sixth latch beside the
       shared logic, generated by xschem/ready_chain.py; netgen matched it to the flat chain before
       any change of circuit.
     - doc/ready_chain.rst, section "Comparison with the flat chain"
   * - M9
     - CI took 1.3 times the recorded CPU time on another machine of the same kind.
     - thins the margin to CI's stop
     - The CPU-time record names the machine of each run and the spread.
     - doc/cpu_time.rst; ci_time stays listed while the budget is missed
   * - M10
     - The residual bench's conversion common modes were constants copied from an old delay-bench
       run.
     - a row that can pass on stale stimulus
     - The residual bench measures each comparator's conversion common mode in its own first cycle.
       Its rises differ in sign from the delay bench's, and the trip points move by at most 0.05 mV
       between the two (failure note "Conversion common mode of the residual bench against the delay
       bench").
     - residual bench, row residual_offset_conversion
   * - M11
     - At ss_cold a comparator with a small residue takes the time of every later one: codes up to 8
       LSB off next to comparator 1's trip point, and conversions unfinished.
     - gross codes near major transitions at ss_cold
     - A 15% clock duty (21.25 ns of conversion phase, the sampling still over seven time constants),
       a forced decision that sets the p half of a bit still undecided 2.6 ns (ss_cold) or 1.9 ns
       (tt, ff_hot) after its fire, and a faster comparator step (layout notes, "Faster comparator
       step").
     - rows transitions_done and trip_codes in the CI run of ddd2973: slowest quarter-LSB conversion
       at 45.6%, 80.4% and 32.5% of the phase (tt, ss_cold, ff_hot), every trip search within 1 LSB;
       make mismatch at ddd2973, every code within 1 LSB on two samples at each corner
   * - M12
     - At ff_hot a bit that decided 1 slowly did not move its DAC before the next comparator fired,
       and levels just above transitions read up to 12 LSB high.
     - gross codes for a share of all inputs at ff_hot
     - The cause was both halves set (M3); the next fire comes from the switch gates of the bit, and
       the halves are exclusive.
     - row transitions_codes in the CI run of ddd2973: every level 0.03, 0.1 and 0.25 LSB either
       side of every transition within 1 LSB at every corner, where ff_hot read up to 16 LSB off

What the new rows do not catch
------------------------------

Each row of the repairs was read against a circuit that is wrong and would still pass it.

.. list-table::
   :header-rows: 1

   * - Row
     - A wrong circuit that still passes
     - What covers it
   * - transitions_codes
     - A calibration that trims wrongly, since the bench converts a nominal bank at trim zero. Its
       levels also sit at fixed distances from the ideal transitions, while the untrimmed trip
       points lie a little below them, so the levels nearest a trip point are not always the
       0.03 LSB ones.
     - trip_codes searches the trimmed trip points after calibration; make mismatch calibrates
       mismatch samples
   * - transitions_done
     - A deadline that never fires, because quarter-LSB levels decide before any deadline. The
       bench prints slowest_done_all_pct over every level, which has no row.
     - trip_codes at ss_cold, where an unforced comparator 1 read up to 8 LSB off (M11); the
       deadline bench prints the deadline at each corner, with no row
   * - first_code_after_release
     - A release that still closes both reference switches for a moment but recovers before the
       first sample, since only the code is judged.
     - release_vrefp_pc, printed by the convert bench with no row (under 1e-4 pC at every corner
       in the CI run of ddd2973)
   * - first_code_after_release
     - A wrong first code after a release while clk is high (that conversion samples only from the
       release on), since the bench releases pd only while clk is low.
     - None in CI. The README says that conversion must be discarded.
   * - trip_codes
     - A trim that leaves a large residual offset, since the search finds whatever trip point the
       comparator has.
     - residual_offset and residual_offset_conversion

A designer's reading of the deadline bench at ss_cold (commit 8d6c020, every comparator held
undecided) found every node as intended. In power-down the gated rail is at 0 V and its nodes float
between 0.38 V and 0.54 V (dlb, late, qn1), while hold at 1.62 V keeps fire1 and gp1 at 0 V and the
plates parked at 0.30 V. After the release hold falls at about 7 ns, once the rail is at 1.6 V, and
by then the latches are clear and late is back at 0 V (0.69 V at most on the way). fire1 rises 1.7 ns
after conv, dlb falls from 1.55 V to 0.45 V in 2 ns, late rises, qp1 sets, gp1 rises and bp16 moves to
vrefp (0.55 V), so a forced bit reads 1. With all six comparators undecided at once, a case no
input can make, done comes 21.8 ns after conv, after the conversion phase, and the code then follows
the undecided-bit rule.
