Fine trim weights set by wiring, and a common-mode load that moved with the code
================================================================================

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
