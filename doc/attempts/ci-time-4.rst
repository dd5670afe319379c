Convert bench CPU time, attempt 4: a shunt on every node
=========================================================

With the bank's extraction and the kick cancellers, the convert run at tt no longer finished within
its 120-minute time-out. A cut of its first 10 ns took 35 Newton iterations a time point with KLU
and under 4 with Sparse 1.3, while nothing in the converter switched (failure note "Convert bench
at tt: no operating point and a run past 93 CPU minutes"). The same cut with ``.option
rshunt=1e12``, which puts 1 TOhm from every node to ground, took 760 iterations for 207 time points
and 5.3 CPU seconds, against 46,443 iterations for 1,331 time points and 277 seconds without it.

What changed
------------

The convert bench keeps KLU and gains ``.option rshunt=1e12``. The margin bench and the levels bench
(with KLU) get the same shunt, because the margin runs at tt and ff_hot stalled the same way on the
ready chain of the attempt record "Conversions at ss_cold on the extracted bank, attempt 2" (both
still running after 30 CPU minutes, where the same shunted runs took 6.9 and 6.2). A shunt of 1 TOhm
leaks 1 pA a volt. It moves a floating top plate by about 20 nV in a conversion phase and adds a few
nA to the supply currents, far below the junction leakage in the power-down rows.

Before and after
----------------

The circuit is that of commit f9e5eae (the ready chain before the attempt record "Conversions at
ss_cold on the extracted bank, attempt 2", three coarse settling cycles), run with ``signoff sim
signoff/caitrimsar.toml convert --corner C --at fclk=40e6`` six at a time on the 8-core machine. At
tt the bench without the shunt did not finish with KLU, so Sparse 1.3, ngspice's default, stands in
as the run before.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After, KLU with the shunt
   * - tt
     - Sparse 1.3: 0 LSB, first valid 30.51 ns, 0.5256 mW, pd 0.618 uA, 34.0 CPU minutes
     - 0 LSB, 30.51 ns, 0.5229 mW, pd 0.625 uA, 19.5 CPU minutes
   * - ss_cold
     - KLU: no level conversion raised done (the ready chain of that commit, failure note
       "Conversions at ss_cold not finished on the extracted bank"), 0.361 mW, pd 0.517 uA, 18.0
       CPU minutes
     - the same, 0.361 mW, pd 0.523 uA, 16.7 CPU minutes
   * - ff_hot
     - KLU: stopped unfinished after 49.9 CPU minutes; the CI run of fd68f65 (two settling cycles,
       otherwise the same circuit) read 0 LSB, 26.8 ns, 0.729 mW, pd 4.20 uA in 39.5 CPU minutes
     - 0 LSB, 26.84 ns, 0.7291 mW, pd 4.22 uA, 19.5 CPU minutes

The codes of all 74 conversions of each run were compared, calibration included. At tt two
calibration decisions differ (at 732 ns and 757 ns, the last fine steps, where all six comparators
decide together on shorted inputs within a fine step of their trip points); every level code and
every code after the release are the same, and the done edges agree within 0.07 ns. At ss_cold one
conversion differs (907 ns, a level conversion that did not finish, so its code is set by the
undecided-bit rule at the clock edge), and the done edges agree within 0.11 ns. Power agrees within
0.6% at both corners. At ff_hot the run without the shunt was stopped, so its codes could not be
compared; the figures agree with the earlier CI run.

The merged circuit (this ready chain and the shunt) then converted at every corner:

.. list-table::
   :header-rows: 1

   * - Run (``signoff sim signoff/caitrimsar.toml convert --corner C``)
     - Code error
     - First valid
     - Power
     - CPU minutes
   * - tt, 40 MS/s
     - 0 LSB
     - 27.94 ns
     - 0.537 mW
     - 18.6
   * - tt, 60 MS/s
     - 0 LSB
     - 21.73 ns
     - 0.750 mW
     - 17.1
   * - ss_cold, 40 MS/s
     - 0 LSB
     - 35.58 ns
     - 0.403 mW
     - 17.6
   * - ff_hot, 40 MS/s
     - 0 LSB
     - 49.93 ns
     - 0.762 mW
     - 18.4

Result
------

Every convert run now takes under 20 CPU minutes, the allowance for the longest run. In the
clean-clone CI run of 7836ebc they took 15.6 to 16.6 CPU minutes, and the whole run took 239.8 CPU
minutes in its simulations and 37.0 minutes of wall time on 8 cores; the run of 2d4ade7 took 14.2 to
16.4, 230.3 and 34.8. That leaves 9.7 of the 240 CPU minutes for the model bench's 30, and the wall time is over the 30-minute aim, so the row ci_time
stays open (CPU-time record, section "Latest CI run").
