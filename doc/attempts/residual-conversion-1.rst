Residual offset at the conversion common mode, attempt 1
========================================================

Each slice now cancels the kick of its own input pair on the floating top plates, so that every
comparator decides near the common mode at which it was calibrated (failure note "Residual offset
at the conversion common mode on the extracted bank").

What was changed
----------------

When a comparator fires, its tail rises from about a threshold above the inputs to vdd, the
channels of the input fingers fill, and the plates are lifted. Two kick cancellers were added to
the slice (``Mkickp`` on inp, ``Mkickn`` on inn). Each is a pfet of the input fingers' kind, with
its source and drain on fireb and its body at vdd:

.. list-table::
   :header-rows: 1

   * - Device
     - Gate
     - Source and drain
     - Body
     - Size
   * - Mkickp
     - inp
     - fireb
     - vdd
     - W 2 um, L 0.3 um, m = 2
   * - Mkickn
     - inn
     - fireb
     - vdd
     - W 2 um, L 0.3 um, m = 2

On the edge that turns the tail on, fireb falls from vdd to ground and empties the cancellers'
channels, which pulls the plates down by about as much as the fingers lift them. Each canceller
has the gate area of one side of the input pair and sweeps its channel over about the same range
of voltage, and it is the same kind of device, so the cancellation holds at every corner. Nothing
else in the slice changed size, and the fire inverter keeps its 1.68 um and 0.84 um.

In the layout the two fingers of each canceller stand at the ends of the input islands, mirrored
about the axis, in the vdd wells of the two halves. Each pair takes fireb through a connector of
its own, so both inputs see the same fireb wiring (0.73 fF of coupling each in slice 1 of
``build/pex/bank.spice``). fireb went from 8.5 fF to 15.8 fF of wiring, inp and inn from 4.7 fF and
4.3 fF to 7.7 fF and 7.3 fF, and the slice from 183.5 um to 187.2 um long.

Sizing on the schematic
-----------------------

The width was set with the code-zero conversion of the delay bench, which prints the plates'
common mode as each comparator fires. We ran it in a scratch copy of the deck that ``signoff sim
signoff/bank.toml delay --corner tt --at temp=27 --schematic`` writes, cut after that conversion,
with the cancellers' width as a parameter (about 0.7 CPU minutes a run), and in two more copies
with the kit's ss and ff sections and the corners' supply and temperature written in by hand.
Without cancellers the tt copy reads the same as the full bench (0.477 ns, comparator 1 at
-4.65 mV). The rise per
comparator is the mean step from comparator 1 to comparator 6:

.. list-table::
   :header-rows: 1

   * - Canceller width on each input
     - tt, 27 C
     - ss_cold, -40 C
     - ff_hot, 125 C
   * - none
     - 13.06 mV
     - 7.03 mV
     - 19.96 mV
   * - 2 um
     - 6.05 mV
     -
     -
   * - 3.6 um
     - 1.12 mV
     -
     -
   * - 4 um (two 2 um fingers)
     - -0.59 mV
     - -0.69 mV
     - -0.65 mV
   * - 4.2 um
     - -0.65 mV
     -
     -

Two fingers of 2 um leave well under a millivolt a comparator at all three corners, and the
extraction reads about a fifth more kick than the schematic, so we kept that size rather than a
narrower one.

Rises on the extraction
-----------------------

Common mode at which comparators 2 to 6 decide, above comparator 1, from the delay bench at code
zero on the extraction (tt from ``signoff sim signoff/bank.toml delay --corner tt --at temp=27``,
the other two from the -40 C and 125 C runs of ``signoff run signoff/bank.toml``). These are the
rise parameters of ``benches/residual.sp`` now:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - With the cancellers
   * - tt, 27 C
     - 16.9, 33.1, 48.8, 63.8, 78.4 mV
     - 0.60, 1.25, 1.85, 2.51, 3.09 mV
   * - ss_cold, -40 C
     - 9.9, 19.7, 29.0, 38.1, 46.8 mV
     - 0.07, 0.26, 0.45, 0.65, 0.73 mV
   * - ff_hot, 125 C
     - 24.4, 47.8, 70.4, 92.2, 113.2 mV
     - 0.78, 1.66, 2.44, 3.21, 3.95 mV

For the crossed corners the residual bench takes its rises from the schematic at ff, 1.62 V and
125 C (``signoff sim benches/crossed.toml delay --corner ff_hot_low_vdd``, 4.1 CPU minutes), where
comparators 2 to 6 now decide 0.57, 1.19, 1.80, 2.41 and 3.03 mV below comparator 1, against 13.3
to 62.3 mV above it before.

Decision delay
--------------

``signoff run signoff/bank.toml`` passes (DRC, LVS, extraction, the delay row at every corner and
both temperatures, and the planted LVS fault), in 28.6 CPU minutes with two simulations at a time:

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 125 C
     - Before, -40 C
     - Before, 125 C
   * - tt
     - 1.10 ns
     - 0.98 ns
     - 1.06 ns
     - 0.88 ns
   * - ss_cold
     - 2.01 ns
     - 1.51 ns
     - 2.19 ns
     - 1.38 ns
   * - ff_hot
     - 0.72 ns
     - 0.67 ns
     - 0.66 ns
     - 0.58 ns

The limit is 2.5 ns. The cancellers load fireb, which costs comparator 1 0.16 ns at ss_cold and
-40 C, but the later comparators no longer meet the plates higher up with less overdrive, so all
six now take 2.00 ns to 2.01 ns there where they took 1.85 ns to 2.19 ns. At the other corners,
where the kick cost the later comparators less, the slowest decision grew by 0.04 ns to 0.10 ns.
No trim state reads a wrong decision at any corner. At tt and 27 C the slowest decision is 1.06 ns
(``signoff sim signoff/bank.toml delay --corner tt --at temp=27``, 4.6 CPU minutes).

Residual offset
---------------

The residual bench at ff_hot on the extraction (``signoff sim signoff/caitrimsar.toml residual
--corner ff_hot --samples 4 -j 2``, 59.3 CPU minutes, 30 minutes of wall time) now meets 3 mV in
every sample. The largest offset of the six comparators in each sample:

.. list-table::
   :header-rows: 1

   * - Sample
     - Before trim
     - After trim
     - At the conversion common mode
     - Before the cancellers, at the conversion common mode
   * - 1
     - 16.60 mV
     - 0.50 mV
     - 0.50 mV
     - 1.60 mV
   * - 2
     - 19.15 mV
     - 0.65 mV
     - 0.55 mV
     - 4.85 mV
   * - 3
     - 9.75 mV
     - 2.10 mV
     - 2.20 mV
     - 2.10 mV
   * - 4
     - 11.70 mV
     - 0.95 mV
     - 0.90 mV
     - 3.30 mV

Between the calibration common mode and the conversion common mode no trip point of the 24 moves
by more than 0.10 mV, where comparator 5 used to move by up to 4.95 mV. The bank's netlist holds 12
more devices than before, so a sample no longer draws the mismatch that it drew before (comparator
5 of sample 2 started at +20.35 mV and now starts at +19.15 mV, comparator 1 of sample 1 went from
-9.00 mV to -16.60 mV), and the samples can only be compared as a set.
The largest offset, 2.20 mV in sample 3, is comparator 6, which carries 2.10 mV already at the
calibration common mode, about one fine step. The stretch goal of 1.5 mV at the calibration
common mode (residual_offset_stretch) is missed by that sample, as it was by sample 4 (2.20 mV)
before.

At tt (``signoff sim signoff/caitrimsar.toml residual --corner tt --samples 4 -j 2``, 66.1 CPU
minutes, 34 minutes of wall time on a loaded machine) the four samples read 0.55, 0.60, 0.50 and
0.55 mV at the conversion common mode and the same within 0.05 mV at the calibration common mode,
after 12.5, 10.7, 6.3 and 7.3 mV before trim. The bench was not run again at ss_cold, where the
rises fell the most.

Trim and power-down
-------------------

The cancellers sit in vdd wells and touch neither the trimmed wells nor the gain nodes. The trim
bench at ff_hot on the extraction (``signoff sim signoff/caitrimsar.toml trim --corner ff_hot``,
30.5 CPU minutes) and the standby bench at ff_hot (``signoff sim signoff/caitrimsar.toml standby
--corner ff_hot``, both patterns, 3.8 CPU minutes) meet their rows:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - forward_bias
     - 0.217 V
     - 0.3 V
   * - trim_range
     - 51.65 mV
     - 40 mV
   * - fine_step
     - 2.40 mV
     - 2.99 mV
   * - pd_current_trim_ones, pd_current_trim_mixed
     - 4.07 uA, 4.03 uA
     - 10 uA

The trim bench also prints a well settling of 51 ns after pd and 12 fine steps that run backwards
(0 to +1 and +7 to +8 on each of the six comparators, by 0.30 mV and 0.40 mV, with nominal
devices). Neither is a row, and the trim bench had not been run on the extraction before the
cancellers, so we cannot say whether the backward steps are new. The bench was not run at tt or
ss_cold.

Converter
---------

The convert bench at tt (``signoff sim signoff/caitrimsar.toml convert --corner tt --at
fclk=40e6``) did not finish. It was stopped at its 60-minute limit after 59.6 CPU minutes, so it
gave no figure, where the same bench on the bank before the cancellers took 35.5 CPU minutes. Its
operating point also failed gmin and source stepping and was found by ngspice's transient method,
which the earlier run did not need. Why the cancellers slow the converter's simulation, and
whether the convert rows still hold, is open. No other corner of the convert bench was run.
