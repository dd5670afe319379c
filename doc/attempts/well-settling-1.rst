Well settling on the extracted bank, attempt 1: three default settling cycles
=============================================================================

The six wells stepped together to tap 12 reached 4.43 time constants at ss_cold in the two default
settling cycles (failure note "Well settling short of five time constants on the extracted bank").
The string sets about four fifths of the time constant and the extraction's wiring adds about 12%
to the capacitance that it charges. A string of a fifth less resistance would have cost about a
quarter more string power, which already stands above its share of the power budget, so we kept the
string and the layout and gave the calibration one more settling cycle by default.

What changed
------------

.. list-table::
   :header-rows: 1

   * - Item
     - Before
     - After
   * - default coarse settling cycles (cal_cosim SETTLE_CYCLES, trip-search helper
       CAL_SETTLE_CYCLES, cal_ctrl testbench)
     - 2
     - 3
   * - calibration length at one decision a step
     - 22 cycles, 550 ns at 40 MS/s
     - 28 cycles, 700 ns
   * - well step bench, early read
     - 50 ns after the step
     - 75 ns after the step
   * - convert bench, cycles before the first level (ncal)
     - 30
     - 34
   * - residual bench, cycles (ncycles)
     - 59
     - 65
   * - chain residual bench, cycles (ncycles)
     - 37
     - 43

A calibration requested at the third rising edge, as the convert bench does, now commits at the
31st, so ncal = 34 leaves three cycles for repeated steps, against five before. The residual and
chain residual benches end their last search at the 64th and 42nd rising edge (63rd and 41st
before, counted with Icarus on the trip-search helper). The cal_ctrl testbench checks 28 cycles for
a default calibration, 33 with five repeated steps, 15 up to an abort in the third coarse step and
48 with a majority of three (22, 27, 12 and 42 before). ``make logic-test`` passes all 76 checks.

Figures reached
---------------

.. list-table::
   :header-rows: 1

   * - Run
     - Left at 75 ns
     - Time constants
     - CPU minutes
   * - ``signoff sim signoff/caitrimsar.toml well_step --corner ss_cold``
     - 0.189 mV of 144.0 mV
     - 6.64
     - 1.3
   * - ``signoff sim signoff/caitrimsar.toml well_step --corner tt``
     - 0.037 mV of 157.4 mV
     - 8.36
     - 1.4
   * - ``signoff sim signoff/caitrimsar.toml well_step --corner ff_hot``
     - 0.008 mV of 168.5 mV
     - 9.96
     - 1.1

The row well_settling is met at every corner. The string power is unchanged (94 uW at ss_cold,
126 uW at tt, 165 uW at ff_hot in these runs). The convert, residual and chain residual benches
were not run again with the longer calibration.
