Convert bench stopped on a time step at 60 MHz
==============================================

With the trim bits driven straight by the d_cosim bridges (no kit inverter a bit) and the output
loads as 2.3 fF capacitors, the convert bench at tt and 60 MHz stopped 20 ns into power-down
(796 ns) with "Timestep too small", a step of 1.25e-22 s and no device named. The same circuit and
deck ran through at ff_hot with 40 MHz, and at tt with 60 MHz when device bypass and trtol 3 were
set. The deck with the kit inverters has run at tt and 60 MHz in every CI run so far.

The cause was not found. The step failed while the gated rail of the ready chain collapsed, with no
decision or trim change due, and a step of 1e-22 s is a failure of the time-step control rather than
of the circuit. It was not reproduced in a shorter run, because the power-down comes 46 cycles into
the bench.

Fix: the CI decks keep their kit inverters on the trim bits and the output loads, as before
(attempt record "Convert bench CPU time, attempt 2").
