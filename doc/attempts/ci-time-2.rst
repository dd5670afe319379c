Convert bench CPU time, attempt 2: bench drivers and time-step settings
=======================================================================

A convert run at tt spends about 74% of its time loading the device equations, with 8,332
circuit equations for about 1,900 devices (the kit's models carry the body-resistor network and
series diffusion resistors, five inner nodes a transistor), 3.9 Newton iterations a time point
and one time point in five rejected. We tried the bench's own devices first and then three
time-step settings, each on the deck as ``signoff sim`` writes it.

Short stretches
---------------

The first 250 ns of the convert run at tt (calibration only), with ``rusage all``, run with
plain ngspice four to seven at a time on the 8-core machine:

.. list-table::
   :header-rows: 1

   * - Change from the committed deck
     - CPU seconds
     - Time points
     - Rejected
     - Iterations
   * - none
     - 285.5
     - 5,515
     - 1,050
     - 21,532
   * - trim bits driven by the bridges, output loads as 2.3 fF, 61 kit inverters fewer
     - 217.1
     - 5,497
     - 1,077
     - 21,285
   * - ``.option bypass=1``
     - 222.3
     - 5,542
     - 1,068
     - 21,818
   * - step cap 0.5 ns instead of 0.1 ns
     - 221.5
     - 4,042
     - 1,051
     - 17,172
   * - ``set xtrtol=2``
     - 223.6
     - 4,315
     - 652
     - 17,450
   * - ``set xtrtol=3``
     - 199.6
     - 3,731
     - 457
     - 15,218
   * - ``set xtrtol=7``
     - 164.1
     - 2,911
     - 143
     - 12,267
   * - ``method=gear``
     - 327.8
     -
     -
     -

Whole runs
----------

The whole convert and residual runs below were started side by side with ``signoff sim`` on the
same machine, which carried 9 to 15 ngspice runs on its 8 cores for most of the time, so their CPU
minutes are higher than on a quieter machine and compare only with each other. Every one used the
deck with the trim bits driven by the bridges.

.. list-table:: Convert bench
   :header-rows: 1

   * - Corner and clock
     - Settings
     - Codes
     - First valid
     - Power
     - pd current
     - CPU minutes
   * - ff_hot, 40 MHz
     - default
     - 0 LSB
     - 24.69 ns
     - 0.5086 mW
     - 4.013 uA
     - 36.9
   * - ff_hot, 40 MHz
     - bypass, ``xtrtol=3``
     - 0 LSB, same 16 codes
     - 24.89 ns
     - 0.5121 mW
     - 4.038 uA
     - 24.7
   * - ff_hot, 40 MHz
     - bypass, step cap 0.5 ns
     - 0 LSB, same 16 codes
     - 24.69 ns
     - 0.5087 mW
     - 4.026 uA
     - 28.8
   * - tt, 40 MHz
     - bypass, ``xtrtol=3``
     - 0 LSB
     - 27.28 ns
     - 0.3556 mW
     - 0.643 uA
     - 28.2
   * - tt, 60 MHz
     - bypass, ``xtrtol=3``
     - 0 LSB
     - 21.02 ns
     - 0.4701 mW
     -
     - 29.6
   * - tt, 60 MHz
     - default
     - stopped at 796 ns on "Timestep too small"
     -
     -
     -
     - 52.7

The default runs at tt and ss_cold with 40 MHz, and the runs with the other settings at ss_cold,
were stopped by their time-out or by hand at 34 to 40 CPU minutes, unfinished.

.. list-table:: Residual bench at tt, trip points before trim, two mismatch samples
   :header-rows: 1

   * - Settings
     - Largest change against the default run
     - CPU minutes a sample
   * - default
     -
     - 15.7, 15.3
   * - bypass
     - 0.05 mV (one search step); after calibration one comparator ended one fine code away
     - 16.5, 16.2
   * - bypass, ``xtrtol=3``
     - 1.25 mV (comparator 1 of sample 1, -3.35 mV against -2.10 mV)
     - 13.4, 13.3

Result
------

No change was kept. Raising trtol moves the residual bench's trip points by more than a millivolt,
so it fails the condition that trip points do not move. Device bypass and the 0.5 ns step cap kept
every figure at ff_hot, but the same deck without them stopped at 60 MHz on a time step of 1e-22 s
during power-down (failure note "Convert bench stopped on a time step at 60 MHz"), and their runs at
tt, ss_cold and 60 MHz did not finish, so neither is shown at every corner. Bypass did not speed the
residual bench up at all. The bench drivers go back to the kit inverters in every CI deck; only the
forced-trim benches (levels and margin), which have no bridges, keep static trim sources without
inverters.

Under the load of a CI run (eight runs on eight cores and more) a convert run takes 30 to 40 CPU
minutes whatever the setting, against 20, and the short stretches show at most a third less. The
levers left are the circuit's device count (the ready chain's 639 devices, review case L4) and a
shorter sequence of the same levels, which needs a look at how the bench spends its cycles. The row
stays open with this figure.
