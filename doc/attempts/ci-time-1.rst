Convert bench CPU time, attempt 1: KLU solver
=============================================

The convert bench runs adc_core with cal_ctrl in d_cosim for 69 clock cycles (1.73 us at
40 MS/s). Because of the d_cosim and bridge devices ngspice lowers trtol from 7 to 1 for
the whole circuit, and with the SPARSE 1.3 solver one run took 35 to 37 CPU minutes on a
lightly loaded machine, against the 20 CPU minutes allowed for the longest run of a CI
run.

We changed only the linear solver: the deck now sets ``.option klu``. The time-step
control is unchanged (trtol 1, ``tran 100p``), and a ``steptol`` parameter (default 1)
is there to try other values of trtol through ``set xtrtol``.

Runs
----

Every run below is ``signoff sim signoff/caitrimsar.toml convert --corner C --at
fclk=40e6`` on the schematic, started together on the shared 8-core machine, where the
other runs took between a quarter and a third of each core (CPU time about 0.7 of the
wall time). The SPARSE runs used the deck as committed before this change, through a
configuration of the same cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - Solver
     - CPU minutes
     - Code error
     - Power
     - First valid code
     - Power-down current
   * - tt
     - SPARSE 1.3
     - more than 56 (stopped unfinished)
     -
     -
     -
     -
   * - tt
     - KLU
     - 35.3
     - 0 LSB
     - 0.3214 mW
     - 26.76 ns
     - 0.612 uA
   * - ff_hot
     - SPARSE 1.3
     - more than 69.9 (time-out at 80 minutes of wall time)
     -
     -
     -
     -

The KLU run at tt gave the same codes and, to the digits printed, the same power, first
valid code and power-down current as the figures recorded for the SPARSE deck at tt
(0 LSB, 0.321 mW, 26.8 ns, 0.61 uA). Under the same load KLU therefore took at most
63% of the CPU time of SPARSE 1.3.

Result
------

The figure reached is 35.3 CPU minutes for one convert run at tt, against 20. The codes
and figures did not move at tt. The comparison at ss_cold and ff_hot, and at 60 MS/s,
was not run to the end, so KLU is still to be shown at those corners before the
allowance is set.

Raising trtol (``set xtrtol=7``) is the remaining simulator lever, and it is not
accurate enough for this converter at ff_hot (failure note "Loose time-step control
flips comparator decisions"). The circuit levers are small by comparison: the ready
chain is 639 of about 1,800 devices in the bench, and the 61 trim and cal inverters of
the bench another 122.

The margin bench
----------------

The margin bench (forced trim codes, 24 clock cycles, KLU, trtol 1) did not finish at
ff_hot within its 40-minute time-out (about 31 CPU minutes), and the same bench with
trtol 7 stopped at the same time-out after 33.4 CPU minutes, all on the same loaded
machine. A second try with an 80-minute time-out was stopped unfinished after 35 CPU
minutes at both tt and ff_hot. Its rows therefore cost more than the 20 CPU minutes of the longest run as it
stands, and its length has to come down before it joins CI.
