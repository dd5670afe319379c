Convert bench CPU time, attempt 3: a smaller ready chain
========================================================

A convert run spends about three quarters of its CPU time loading the device equations, and the
ready chain held 639 of the converter's 1,560 transistors. We redrew the chain with the same ports
and the same function and dropped every device that the function does not need. The chain now has
447 transistors (201 pfets, 214 nfets and the 32 unchanged lvt switches), 192 fewer, so the
converter has 1,368.

What changed
------------

.. list-table::
   :header-rows: 1

   * - Part
     - Before
     - After
     - Transistors
   * - bit latches, a side
     - NAND3 of rdy, out and cv into a NAND2 set/reset pair
     - keeper latch: a set stack of out and cv, a clear pfet, an output inverter and an L = 0.3 um
       keeper
     - 14 to 7
   * - reference drivers, each of ten
     - NAND3 of the latch, cvs and calb, then an always-on NOR2 with pd
     - inverter of the latch, then an always-on NOR2 with refoff, one shared always-on NAND2 of cvs
       and en
     - 10 to 6
   * - pd and cal for the always-on gates
     - inverters to pdb and calb
     - en = NOR(pd, cal)
     - 4 to 4
   * - park gates, each of five
     - pdb and calb in series
     - en alone
     - 12 to 10
   * - dummy park
     - inverter of cv, NAND3 of pdb, calb and it
     - NAND2 of en and cvb
     - 8 to 4
   * - settling delay and fire, each of five
     - NOR2 of the drives, two inverters, NAND2 with calb, NAND2 with cvs, NOR2 with pd
     - NOR2 of the drives, two inverters at L = 0.3 um instead of 0.2 um, one always-on gate
       not (pd or cvsb or (en and ondb))
     - 20 to 16
   * - code output and undecided-bit rule, bits 2 to 6
     - inverter of decb, two NAND2, inverter, NOR2 with asleep
     - one always-on gate d = not (asleep or qn or (decb of this bit and decb of the bit before))
     - 16 to 8

The supply header, decoupling and discharge, the wake latch, the conv buffers, the clear pulse, cvs,
the done gates and the 32 switches keep their devices and sizes. The chain no longer reads rdy1 to
rdy6, because outp and outn both start low in reset, so either one alone marks a decision; the ports
stay. The five fire gates take cvsb from one inverter of cvs sized for their 25 um of gate, and
fire1 keeps its own light inverter, so its timing against the park gates does not move.

Two orderings of the old chain are kept on purpose. The park gate turns off one stage before the
reference switch turns on, because the reference drive takes the latch output through one more
inverter. The reference drive, the settling delay and the fires stay low until cvs rises after the
clear, as before (failure notes "Stale decisions fired the later comparators early" and "Plates
parked late at ss_cold"). The longer delay inverters are meant to make up the two gate stages that
each settling delay lost, but the delay itself was not measured, because the short runs of a few
conversions that were to measure it were stopped unfinished.

Runs
----

Every run is ``signoff sim signoff/caitrimsar.toml convert --corner C --at fclk=40e6`` on the
schematic, the old chain from a second checkout of the same commit. Runs in the same group were
started together on the shared 8-core machine. CPU minutes are ngspice's own total analysis time
(``rusage all``), and iterations are its transient iterations over its accepted time points.

.. list-table::
   :header-rows: 1

   * - Group
     - Chain and corner
     - Result
     - Code error
     - Power
     - First valid code
     - Power-down current
     - CPU minutes
     - Iterations a time point
   * - 1
     - old, tt
     - finished
     - 0 LSB
     - 0.35448 mW
     - 27.06 ns
     - 0.608 uA
     - 31.6
     - 5.0 (162,268 over 32,627)
   * - 1
     - new, first cut, tt
     - stopped at 452 ns on "Timestep too small"
     -
     -
     -
     -
     - 17.9
     - 25.0 (222,312 over 8,897)
   * - 1
     - new, first cut, ss_cold
     - stopped unfinished when the second cut replaced it
     -
     -
     -
     -
     - more than 38.5
     -
   * - 2
     - old, tt
     - finished
     - 0 LSB
     - 0.35448 mW
     - 27.06 ns
     - 0.608 uA
     - 26.8
     - 5.0 (162,268 over 32,627)
   * - 2
     - new, second cut, tt
     - stopped at 888 ns on "Timestep too small"
     -
     -
     -
     -
     - 34.6
     - 26.5 (493,134 over 18,643)
   * - 2
     - new, second cut, ss_cold
     - stopped unfinished (the old chain's ss_cold run of the latest CI run took 31.7)
     -
     -
     -
     -
     - more than 48.0
     -

The second cut differs from the first only in the cvsb inverter (failure note "Smaller ready chain
stops the convert bench on a time step"). Up to their stops both cuts gave the same calibration
decisions as the old chain, and the second gave the same first five level codes (2, 62, 6, 58 and
10, each the ideal code). The convert runs at ff_hot, the chain_residual run at tt and the standby
runs at ff_hot were not made, because the chain does not yet run through the convert bench at tt.

Result
------

Not reached. The chain has 192 fewer transistors and keeps the old chain's decisions, but the
convert bench at tt takes about five times as many Newton iterations a time point with it and
stopped twice on a time step, so a run costs more CPU time than with the old chain, not less. At the
same load the old chain's run took 26.8 CPU minutes, and the new chain's run stopped at half its
length after 34.6. The smaller chain is not taken for sign-off until the cause is found, and the
convert row of the CPU-time record keeps its figure. The redrawn
schematic is therefore not part of the tree, and the old chain of 639 transistors stays.
