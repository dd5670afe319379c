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
   * - ff_hot_high_rc
     - FFHR_FB
     - FFHR_RANGE
     - FFHR_STEP
     - FFHR_SETTLE
     - FFHR_CPU

For comparison, the sign-off corners with the same string gave 0.263 V, 59.4 mV, 2.3 mV and 41.8 ns
at ff_hot (30.0 CPU minutes). The forward bias at ss with low passives and -40 C is no higher than
at ss_cold, because the wider segments leave the heads a third of the segment resistance and the
tap fractions move little with temperature. The trim bench was not run at ff_hot_low_vdd, where the
supply and with it the forward bias is lowest.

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
(comparators 2 to 6 decide 13.3, 26.2, 38.6, 50.6 and 62.3 mV above comparator 1), which the
residual bench applies at that corner.

Not run
-------

The residual bench (about 11 to 15 CPU minutes a run) and the well step bench were not run at the
crossed corners, and the trim bench not at ff_hot_low_vdd.
