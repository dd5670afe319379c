Well settling short of five time constants on the extracted bank
================================================================

With the converter's configuration on the bank's own extraction and the kick cancellers in the
slice, the well step bench of the clean-clone CI run of fd68f65 (``well_step`` at each corner of
``signoff run signoff/caitrimsar.toml``) read 4.43 time constants at ss_cold, against 5 and against
5.52 on the schematic. It read 5.65 at tt and 6.66 at ff_hot, against 6.97 and 8.51 on the
schematic. The step at ss_cold was 144.0 mV.

What sets the time constant
---------------------------

We ran four scratch copies of the deck that ``signoff sim signoff/caitrimsar.toml well_step
--corner ss_cold`` writes, about 1.3 CPU minutes each, with the tap bus and tap 12 saved. Two use
the extraction and two the schematic bank, and in one of each pair tap 12 is held by a 1 uF
capacitor, so that the string's own resistance drops out. The time constant is read between 10 ns
and 20 ns after the step, and the charge is what the held tap delivers to the six wells.

.. list-table::
   :header-rows: 1

   * - Bank
     - Tap 12 from the string
     - Tap 12 held
     - Charge per volt of step
     - Left at 50 ns
   * - schematic
     - 9.0 ns
     - 2.2 ns
     - 2.26 pF
     - 0.58 mV (5.52 time constants)
   * - extraction
     - 10.8 ns
     - 2.4 ns
     - 2.54 pF
     - 1.72 mV (4.43 time constants)

The string sets most of it. With the string in place, tap 12 itself still carries about 80% of
the wells' error 15 ns after the step, and with tap 12 held the wells settle in 2.4 ns, so the tap
select pass gates and the well account for about a fifth. The extraction adds about 12% to the
capacitance that the string charges (wiring on each well, about 50 fF on wellp of slice 1, and on
the tap bus), which stretches the time constant from 9.0 ns to 10.8 ns. The extracted trim decode
is also slower at ss_cold, so the wells start to move about 4 ns after the code edge, against
about 2 ns on the schematic. Both come from the drawing that the decision delay needed, so we left
the layout alone.

Fix
---

To bring 50 ns back to five time constants at ss_cold, the string's resistance would have to fall
by about a fifth, which costs about a quarter more string power (about 158 uW at tt, against the
120 uW that the power budget gives the string and the 126 uW that it draws now). We raised the
default number of coarse settling cycles from two to three instead, since the settling cycles are
programmable (design review, F12) and must hold five well time constants. Every coarse step and
the settling before the fine search take one more cycle, so a calibration takes 28 cycles instead
of 22 (700 ns instead of 550 ns at 40 MS/s). The string current does not change, and neither do
conversion or power-down power. A calibration costs about 27% more energy, because the comparators
fire in every one of its cycles.

The well step bench now reads the wells 75 ns after the step, at the end of the three default
settling cycles (``signoff sim signoff/caitrimsar.toml well_step --corner CORNER``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Step
     - Left at 75 ns
     - Time constants
     - String power
     - CPU minutes
   * - ss_cold
     - 144.0 mV
     - 0.189 mV
     - 6.64
     - 94 uW
     - 1.3
   * - tt
     - 157.4 mV
     - 0.037 mV
     - 8.36
     - 126 uW
     - 1.4
   * - ff_hot
     - 168.5 mV
     - 0.008 mV
     - 9.96
     - 165 uW
     - 1.1

The new default sits in cal_cosim (SETTLE_CYCLES), in the trip-search helper (CAL_SETTLE_CYCLES)
and in the cal_ctrl testbench, whose cycle counts moved with it (28 cycles for a calibration, 48
with a majority of three). The convert bench now gives the calibration 34 cycles before the first
level (ncal, 30 before), and the residual and chain residual benches run 6 cycles longer (65 and
43 cycles).
