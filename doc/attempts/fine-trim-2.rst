Fine trim range and monotonicity, attempt 2: settled chained searches
=====================================================================

The circuit of this record is on branch slice (commits 24c63b8 to 6924031), kept on main's history
through a merge that leaves main's tree unchanged; main still has the fine trim of the previous
drawing, whose faults are review case M1.

Attempt 1 met the map gap at every corner, but its fine codes were read by chained searches whose
first decision met a well kicked by the code change (attempt record "Fine trim range and
monotonicity, attempt 1", failure note "Fine codes that repeated the code before them").

What changed
------------

The circuit and drawing are those of attempt 1 (commit f2e0b4b). In the sequencer of the trim
bench each chained search starts 1.2 mV above the trip point found before it and after two cycles
of firing at its centre (commits 21b034b and d6395f2). Part 1 grows from 310 to 368 cycles.

Figures reached
---------------

Part 1 of the trim bench on the extracted bank at d6395f2 (``signoff sim signoff/caitrimsar.toml
trim --corner ss_cold --at part=1``, 41.5 CPU minutes on the shared machine, three runs at a time):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - Limit
   * - fine_backward_steps (row fine_backward)
     - 66 of 180
     - 0
   * - fine_span_mv
     - 3.30 mV
     - 4.0 mV wanted (1.3 coarse steps)
   * - fine_step_mv (row fine_step)
     - 0.45 mV
     - 2.99 mV
   * - range_mv (row trim_range)
     - 44.7 mV
     - at least 40 mV
   * - forward bias (row forward_bias)
     - 0.230 V
     - 0.3 V

The searches no longer repeat the code before them, and all six slices read the same trip points
within 0.05 mV. The backward steps come from weight 1 alone, which moves the trip point the wrong
way at ss_cold: +1 reads 0.15 mV below code 0, and every odd positive code from +1 to +9 reads
0.40 mV below the even code after it (above +10 the steps alternate less regularly, +11 to +12
running 0.45 mV backwards), while the weights 2, 4 and 8 move it by +0.25, +0.40 and +0.90 mV as
they should. On the negative side weight 1 moves the trip point up by 0.05 mV to 0.10 mV, again
against its sign. The cause is not found. Weight 1 has the longest level wiring of the four (40 fF
to 52 fF a level in slice 1) and the only single-finger drivers, and its levels couple 6.1 fF and
7.4 fF to welln. On the schematic at ff_hot (attempt 1) weight 1 acts the right way.

Part 1 at ff_hot on d6395f2 was stopped by the bench's 45-minute limit after 45.1 CPU minutes,
with no figure, and part 1 at tt was stopped by hand after 25 CPU minutes, because it could not
finish within that limit. Part 1 has 368 cycles of the extracted bank, and at about 0.11 CPU
minutes a cycle on the shared machine it needs a shorter sequence, or a faster run, before it can
read ff_hot and tt within 45 minutes, let alone the 20 CPU minutes aimed for.
