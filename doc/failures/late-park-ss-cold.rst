Plates parked late at ss_cold
=============================

The park drive of each plate group first used the bit latch directly, so a
group that had been decided in the previous conversion parked only once the
clear pulse had reset its latch. At ss, 1.62 V and -40 C the 16-unit group
reached vcm only about 0.15 ns before fire1, which leaves no margin for the
comparator. The park driver is now one always-on gate that parks on the first
conv stage unless the gated decision is set, and that decision is held low
through the clear. Parking now starts about 0.1 ns after conv rises.
