Crossed corners
===============

The sign-off corners move process, supply, temperature and the passives together (ss at 1.62 V and
-40 C with high resistance and capacitance, ff at 1.98 V and 125 C with low). The specification's
ranges also allow them to cross, and the kit's resistor heads carry no temperature coefficient, so
the tap fractions of the trim string move with the corner (design review, case L10). We run the
shortest form of each bank bench once at three crossings, outside CI, with ``make crossed``. Its
configuration (``benches/crossed.toml``) has corners and rows of its own and the same library and
benches as the sign-off configuration. The single runs below were started one bench and one corner
at a time with ``signoff sim benches/crossed.toml BENCH --corner C``. Every figure is from the
schematic, with nominal devices.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_low_rc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_low_vdd
     - ff
     - 1.62 V
     - 125 C
     - typical
   * - ff_hot_high_rc
     - ff
     - 1.98 V
     - 125 C
     - high

Forward bias and trim
---------------------

The trim bench prints the largest forward bias of a trimmed input device's source junction to its
well, with the string of 15 segments of 5.73 x 2.04 um over a 0.69 x 46.4 um bottom leg.

.. list-table:: Trim bench
   :header-rows: 1

   * - Corner
     - Forward bias
     - Trim reach
     - Fine step
     - Well settling after pd
     - CPU minutes
   * - ss_cold_low_rc
     - 0.233 V
     - 44.1 mV
     - 0.25 mV
     - 41.8 ns
     - 27.3
   * - ff_hot_low_vdd
     - 0.236 V
     - 46.7 mV
     - 1.15 mV
     - 51.8 ns
     - 20.4
   * - ff_hot_high_rc
     - 0.260 V
     - 59.2 mV
     - 2.25 mV
     - 61.8 ns
     - 28.3

For comparison, the sign-off corners with the same string gave 0.263 V, 59.4 mV, 2.3 mV and 41.8 ns
at ff_hot (30.0 CPU minutes). The forward bias at ss with low passives and -40 C is no higher than
at ss_cold, because the wider segments leave the heads a third of the segment resistance and the
tap fractions move little with temperature. At ff_hot_low_vdd the lower supply gives the lowest
forward bias and a reach of 46.7 mV.

Decision delay
--------------

The delay bench fires the comparators in conversion order on floating 350 fF plates at 8 mV, at
trim code zero and with every comparator at coarse +15 and -15, and prints the worst of the three.

.. list-table:: Delay bench
   :header-rows: 1

   * - Corner
     - Code zero
     - Coarse +15
     - Coarse -15
     - CPU minutes
   * - ss_cold_low_rc
     - 1.000 ns
     - 0.926 ns
     - 0.927 ns
     - 4.5
   * - ff_hot_low_vdd
     - 0.438 ns
     - 0.433 ns
     - 0.431 ns
     - 4.4
   * - ff_hot_high_rc
     - 0.283 ns
     - 0.280 ns
     - 0.282 ns
     - 4.6

The run at ff_hot_low_vdd also gave the rises of the plates' common mode as each comparator fires
(comparators 2 to 6 decide 13.3, 26.2, 38.6, 50.6 and 62.3 mV above comparator 1).

The slice has since gained its kick cancellers (attempt record "Residual offset at the conversion
common mode, attempt 1"), and every other figure on this page is of the slice before them. With
the cancellers the delay bench at ff_hot_low_vdd (``signoff sim benches/crossed.toml delay --corner
ff_hot_low_vdd``, 4.1 CPU minutes) reads 0.515 ns at code zero, 0.512 ns at coarse +15 and
0.511 ns at coarse -15, and comparators 2 to 6 decide 0.57, 1.19, 1.80, 2.41 and 3.03 mV below
comparator 1. The residual bench applies these rises at that corner.

Well settling
-------------

The well step bench steps all six coarse codes from 0 to +12 together while the comparators fire,
and counts the time constants that the slowest well has settled 75 ns later, at the end of the
three default settling cycles (``signoff sim benches/crossed.toml well_step --corner CORNER``, on the
bank's schematic). The sign-off corners on the extraction gave 6.64 at ss_cold and 8.36 at tt.

.. list-table:: Well step bench
   :header-rows: 1

   * - Corner
     - Step
     - Error at 75 ns
     - Time constants
     - String power
     - CPU minutes
   * - ss_cold_low_rc
     - 145.4 mV
     - 0.001 mV
     - 11.89
     - 124 uW
     - 0.4
   * - ff_hot_low_vdd
     - 136.8 mV
     - 0.007 mV
     - 9.88
     - 94 uW
     - 0.4
   * - ff_hot_high_rc
     - 167.5 mV
     - 0.035 mV
     - 8.47
     - 125 uW
     - 0.4

With the two settling cycles of the earlier default, the same corners gave 8.06, 6.70 and 5.74 time
constants at 50 ns.

Residual offset
---------------

The residual bench was run once, with nominal devices, at ff_hot_high_rc, where the fine step is
largest (``signoff sim benches/crossed.toml residual --corner ff_hot_high_rc``, 8.7 CPU minutes). It
simulated the bank's schematic with the common-mode rises that the schematic gave at ff_hot. The
comparators start 0.6 mV apart, and cal_ctrl leaves them at 0.65 mV at the calibration common mode
and 0.65 mV at the conversion common mode, against 3 mV.

Sampler switches
----------------

The sampler's switch sweep (``benches/sampler_ron.sp``, the deck behind ``make sampler-check``)
closes every switch and reads its on-resistance across the level range, then the worst sampling time
constant of a plate group and the settling error at the end of tracking. It has no corner of its own,
so copies of the deck with the crossed corner's model, passive and temperature lines were run with
plain ngspice, one at a time a core, next to the sign-off corner ss_cold and one more crossing, ss at
1.62 V and 125 C, where the lower mobility works against the lower threshold.

.. list-table:: Sampler sweep
   :header-rows: 1

   * - Corner
     - Worst sampling time constant
     - Settling error, plate groups 16, 8 and 4
   * - ss_cold (sign-off corner)
     - 0.519 ns
     - 0.002, 0.010 and 0.012 LSB
   * - ss_cold_low_rc
     - 0.519 ns
     - 0.002, 0.010 and 0.012 LSB
   * - ss, 1.62 V, 125 C, high passives
     - 0.679 ns
     - 0.019, 0.054 and 0.050 LSB
   * - ff_hot_low_vdd
     - 0.432 ns
     - 0.001, 0.004 and 0.005 LSB
   * - ff_hot_high_rc
     - 0.273 ns
     - under 0.001 LSB

The sweep sees only transistors, so the passives do not move it, and ss at 125 C is the slowest
case, still within the 0.89 ns that a 6.25 ns track phase allows for seven time constants.

Conversion
----------

The convert bench, which exercises the sampler, the DAC and the ready chain with the bank, was run
at 40 MS/s at each crossing (``signoff sim benches/crossed.toml convert --corner C --at fclk=40e6``),
on the schematic and before the kick cancellers were added to the slice, three runs at a time with
up to six other simulations on the machine.

.. list-table:: Convert bench
   :header-rows: 1

   * - Corner
     - Code error, 16 levels
     - First valid code after pd release
     - CPU minutes
   * - ss_cold_low_rc
     - 0 LSB
     - 33.1 ns
     - 31.4
   * - ff_hot_low_vdd
     - 0 LSB
     - 27.0 ns
     - 31.6
   * - ff_hot_high_rc
     - 0 LSB
     - 24.7 ns
     - 30.2

Nothing failed at the crossings. The crossed runs were made on the schematic, so the extracted
bank and its cancellers have not been run there.
