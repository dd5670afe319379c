Convert bench at tt: no operating point and a run past 93 CPU minutes
=====================================================================

With the kick cancellers in the slice and the bank's extraction in the converter, the convert bench
at tt (40 MHz and 60 MHz) found no operating point by gmin stepping, true gmin stepping or source
stepping, and went on from ngspice's transient operating point. Its runs had taken more than 93 CPU
minutes each after 95 minutes of the clean-clone CI run of fd68f65, where the same bench took 35.3
CPU minutes at tt on the extraction before the cancellers. A single run at tt outside CI
(``signoff sim signoff/caitrimsar.toml convert --corner tt --at fclk=40e6``) stopped at the
60-minute time-out that the bench had then. At ss_cold and ff_hot the operating point converged at
once, and the runs took 36.1 and 39.5 CPU minutes.

The operating point alone was then run from a copy of that run's deck, with its ``.spiceinit`` and
its ``tran`` replaced by ``op``. With the cancellers it failed all three stepping methods again
and was still in the transient operating point when it was stopped after 5 CPU minutes. The same
deck with the twelve canceller devices taken out of the bank's extraction converged at once, in 8
CPU seconds, with both top plates at 0.102 V. The cancellers are therefore what stops the
operating point at tt. At t = 0 the clock is low, so the top plates float and meet DC only through
gmin, and each plate now also carries the gates of two cancellers whose channels join fireb.

Two starts were tried on the operating point alone. A nodeset of both top plates at vcmt did not
help (gmin stepping still failing after 2 CPU minutes). With the clock source inverted at t = 0, so
that the clock is high and the top-plate switches hold the plates at vcmt, it converged at once (8
CPU seconds, both plates at 0.350 V).

The bench now starts in track, with the clock high from t = 0, and its operating point at tt
converges at once. The run was still slow: the convert run at tt with that start
(``signoff sim signoff/caitrimsar.toml convert --corner tt --at fclk=40e6``) stopped at the
120-minute time-out. So the operating point was not the whole story.

The first 10 ns of that run's deck, cut out with its ``.spiceinit``, show where the time goes. The
clock is still high there and nothing in the converter switches, yet ngspice needed 35 Newton
iterations a time point:

.. list-table::
   :header-rows: 1

   * - First 10 ns at tt
     - Newton iterations
     - Time points (rejected)
     - CPU seconds
   * - KLU, as the bench was
     - 46,443
     - 1,331 (326)
     - 277
   * - KLU, the twelve cancellers taken out
     - 46,403
     - 1,334 (329)
     - 252
   * - Sparse 1.3, the simulator's default
     - 700
     - 205 (36)
     - 7.6
   * - Sparse 1.3 with ``.option rshunt=1e12``
     - 710
     - 208 (38)
     - 9.0
   * - KLU with ``.option rshunt=1e12``
     - 760
     - 207 (39)
     - 5.3

The same cut at ff_hot with KLU took 20,910 iterations for 665 time points. The stall therefore
comes from KLU on this netlist, not from the cancellers, and it is worst at tt. We expect that
the nets that only gate oxide and reverse junctions hold (latch and gate-driver nets behind open
switches, and the top plates in conversion) leave the matrix close to singular, so that KLU's
solution does not settle within Newton's tolerances; the cut runs do not show which nets. The
cancellers only changed the netlist enough to tip tt over.

Fix: the convert bench keeps KLU and gives every node 1 TOhm to ground (``.option rshunt=1e12``).
That leak is 1 pA a volt, so it moves a floating top plate by about 20 nV over a conversion phase,
and it adds a few nA to the supply currents, far below the junction leakage that the power-down
rows read. The margin bench stalled the same way at tt and ff_hot once the ready chain lost its
settling inverters (both runs past 30 CPU minutes, against 6.9 and 6.2 with the shunt), so the
margin and levels benches carry the same shunt. The attempt record "Convert bench CPU time, attempt
4" holds the convert runs before and after the change at every corner.
