Fine trim weights set by wiring, and a common-mode load that moved with the code
================================================================================

The circuit of this record is on branch slice (commits 24c63b8 to 6924031), kept on main's history
through a merge that leaves main's tree unchanged; main still has the fine trim of the previous
drawing, whose faults are review case M1.

On the extracted bank the fine code moved the trip point of a comparator at coarse code zero over
about 0.6 mV at ss_cold, 3.9 mV at tt and 9.9 mV at ff_hot (trim bench, nominal devices), against
a coarse step of about 3 mV. At ss_cold the combined trim left gaps of about 2.3 mV, every fine step
that the bench measured was within the scatter of a single search, and 18 of them ran backwards.
At tt and ff_hot the steps from 0 to +1 and from +7 to +8 ran backwards on every comparator.

Cause
-----

Each weight was a magnitude pfet from the gain-stage output to a fine node, and a sign pfet from
there to a floating unit node. Two faults followed from that drawing:

- The weights came from the wiring, not from the devices. In slice 1 the unit nodes held 0.16, 4.2,
  6.5 and 10.8 fF for the weights 1, 2, 4 and 8, because the multi-finger legs carry a strap and
  the single one does not.
- A magnitude switch that closed put its fine node (7 to 20 fF) on its gain node whatever the sign,
  and the same bit closed the switch of the other side too. Each code therefore also changed the
  load on both gain nodes, which moves the trip point by about as much as the differential weight,
  and in the opposite direction on the carries.

Fix
---

Each weight is now four low-Vt MOS capacitors of w minimum fingers, two on each gain node, with the
gate on the gain node and source and drain on a decoded level (layout notes, section "Fine
trim"). On each gain node a keep shunt is on unless the weight moves to the other side, and an
add shunt is on only while the weight moves to its own side. At magnitude 0 each side holds w
fingers, and a set bit with its sign moves 2w fingers from one side to the other, so the two sides
always hold 2w fingers between them and the common-mode load does not change with the code. The
weight is the channel capacitance of its fingers, and the wiring of each gain node is the same at
every code. The levels come from one NAND2 and one inverter for each weight and side, whose pfets
are 0.2 um long, as every pfet across the supply in power-down is.

The low-Vt device keeps its channel inverted while the gain node falls toward the latch's trip
level at ss_cold, where a standard nfet with its threshold near 0.7 V leaves inversion. A probe of
one slice on its schematic (one fixed input step of 0.2 mV a cycle) moved the trip point over
4.4 mV at ss_cold with standard nfets and about 5.3 mV with low-Vt ones, and over about 51 mV at
ff_hot with standard nfets.

Figures on the extracted bank
-----------------------------

Part 2 of the trim bench (``signoff sim signoff/caitrimsar.toml trim --corner CORNER --at part=2``
wrote the decks; each ran to its end with ngspice on its own, because on the shared machine a run
took 51 to 55 CPU minutes and the bench's 45-minute time-out stopped the first one at tt):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
   * - fine shift at code -15 and +15
     - -1.50 mV, +1.25 mV
     - -13.65 mV, +14.25 mV
   * - coarse shift at code -15 and +15
     - -42.30 mV, +43.35 mV
     - -43.55 mV, +45.50 mV
   * - largest coarse step
     - 3.10 mV
     - 3.25 mV
   * - largest gap of the combined map over +-40 mV
     - 0.35 mV
     - 0.65 mV
   * - well settling after the pd release
     - 70.78 ns
     - 51.06 ns
   * - forward bias
     - 0.211 V
     - 0.225 V

The fine span at ss_cold (2.75 mV) is short of 1.3 coarse steps (4.0 mV), although the map has no
gap wider than 0.35 mV there, because the span comes within 0.35 mV of every coarse step. The
extraction puts 36.8 fF of wiring on each gain node, against 28.7 fF on the drawing before, which
halves the probe's sensitivity. At ff_hot a fine code moves the trip point by about 0.95 mV, and
the ratio of the two corners is about 10. A fine unit large enough for 1.3 coarse steps at ss_cold
would give ff_hot steps near 1.4 mV, but at ss_cold the unit of 0.09 mV lies below the scatter of a
single search (about 0.1 mV), so part 1 is likely to count backward steps there.

Both runs show one thing not yet explained. On every slice the trip point at each even fine code
repeats that of the odd code searched just before it (for example +1 and +2 read 0.90 mV and
0.85 mV at ff_hot, +7 and +8 read 6.90 mV and 6.85 mV), while the odd codes lie on a straight line
of about 0.95 mV a code. The sequencer, run in Icarus with a model of the trip points, sets the
expected trim code in every round, so the cause lies either in the Verilator build that the deck
uses or in the circuit, for example a shunt that does not turn off when its level rises. The cause
was later found in the bench's chained search, whose first decision met a well kicked by the code
change (failure note "Fine codes that repeated the code before them"). A slice on its schematic at ff_hot,
with the code held from the start of the run and a fixed input step of 0.2 mV a cycle, trips at
-2.3 mV with magnitude 1 and at -3.7 mV with magnitude 2 (sign 1), so the two weights differ when
the code does not change during the run. That points to the code change in mid-run, or to the
sequencer's build, rather than to the static circuit.

The standby bench at ff_hot reads 4.15 uA with every trim bit set and 4.11 uA with alternating bits
(``signoff sim signoff/caitrimsar.toml standby --corner ff_hot``), against 4.06 uA and 4.02 uA on
the drawing before.
The slowest decision plus ready at ss_cold and -40 C is 2.06 ns against 2.01 ns before
(``signoff sim signoff/bank.toml delay --corner ss_cold --at temp=-40``, worst of trim code zero
and coarse +15 and -15).
