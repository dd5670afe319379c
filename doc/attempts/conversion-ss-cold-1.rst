Conversions at ss_cold on the extracted bank, attempt 1
=======================================================

The six decisions of a conversion at ss_cold did not fit in the 18.75 ns of the conversion phase
(failure note "Conversions at ss_cold not finished on the extracted bank"). Only the ready chain
changed. The bank, its layout and the slice's fire inverter are as before.

Where the time goes
-------------------

We took the deck of the convert run at ss_cold and cut it down to a scratch bench: the same
converter with the bank's extraction, trim code zero on every comparator, cal low, no calibration
logic, and five conversions at 40 MS/s (codes 62, 2, 33, 30 and 58), with probes on the chain's
inner nets. Every time below is from the clock's fall or between half-supply crossings. With the
chain as it was, fire1 rose 3.04 ns after the clock's fall, and one step from a comparator's rdy to
the next comparator's fire took 1.27 ns to 1.42 ns. Comparator 6 never fired, and done stayed low in
all five conversions. The step of comparator 1 went like this:

.. list-table::
   :header-rows: 1

   * - From rdy1 to
     - Before
     - Attempt 1
   * - bit latch set (sb, q)
     - 271 ps
     - 216 ps
   * - reference gate (x, g)
     - 346 ps
     - 194 ps
   * - sense gate onb
     - 138 ps
     - 106 ps
   * - two L = 0.2 um settling inverters
     - 157 ps
     - removed
   * - gating NANDs t and yf2
     - 162 ps
     - 146 ps
   * - fire2 driver
     - 334 ps
     - 144 ps
   * - total
     - 1.41 ns
     - 0.81 ns

The fire driver was the largest single stage. Its two stacked pfets of 2.52 um at L = 0.2 um took a
third of a nanosecond to lift the fire net of the extracted slice.

To see how much of the settling delay the DAC needs, the scratch bench also gives the error of the
whole DAC in LSB at each fire, taken against the bottom plates just before the next reference gate
rises (or just before the clock's rise after the last one). With the old chain the error was under
1/2 LSB at least 450 ps before each fire, and at least 860 ps before fire1 for the park. So the
settling delay and the clear delay were both longer than the plates need.

What was changed
----------------

- The two settling inverters of each bit are removed, and the sense gate onb drives the gating NAND
  t directly, on the input next to the output.
- The fire drivers' pfets went from 2.52 um to 5.04 um, and the gating NANDs yf2 to yf6 have their
  late input on top and 1.26 um nfets. yf1's inverter has a 0.84 um nfet.
- The reference gate path is wider: the set pfet of every bit latch 1.68 um, the NAND3 x 1.68 um
  nfets, the always-on drivers g 5.04 um (bits 1 and 2) and 2.52 um (bits 3 to 5).
- The park drivers' pfets on cvb and cvs went to 5.04 um (groups 16 and 8) and 3.36 um (the
  others), so that the plates reach vcm earlier.
- The first conv stage went to 3.36 um and 1.68 um, the always-on fire, switch and done drivers have
  L = 0.15 um on their signal pfet (the pd or asleep pfet above each one stays at L = 0.2 um and sets
  its leakage), and the done path is wider, with all2 on top of its NAND.
- fire1 no longer waits for the whole clear delay in a conversion. A NOR of cvb and cvp2 (cve) rises
  after two of the four clear delay stages, and yf1 became an OAI gate, !(cve & (calb | cvs)), so
  that in calibration fire1 still rises with cvs, together with fires 2 to 6.

On the scratch bench this gave steps of 0.68 ns to 0.81 ns, fire1 at 2.10 ns and done at 17.07 ns to
17.63 ns after the clock's fall, with the DAC within 1/2 LSB at least 130 ps before each fire.

Figure reached
--------------

None. ``signoff sim signoff/caitrimsar.toml convert --corner ss_cold --at fclk=40e6`` stopped after
311 s with "Timestep too small" at 1.6 ns, in the first track phase, before any conversion (failure
note "Early fire1 gate stalls the convert bench's time step"). Attempt 2 keeps everything here but
the early fire1.
