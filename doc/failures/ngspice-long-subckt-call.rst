Supply renamed in the bank call
===============================

The first delay bench run at tt and -40 C saw comparators 1 to 3 slow down from 0.96 ns to 3.8 ns and comparators 4 to 6 never decide. Every supply node inside the slices sat near 1.55 V, pulled there through the tap-select trees, and drew nothing from the bench supply. The bank call has 114 nodes, and ngspice (45, with or without ngbehavior=hsa) puts braces around any node name past the 100th place of a subcircuit call that matches a .param. The bench's supply node was called vdd, like the .param vdd that the sign-off tool defines, so the bank got a new floating node named {vdd}. A small wrapper cell showed the same once its call reached 101 nodes, and not at 100.

The bench now calls its supply net supply. Any deck or subcircuit that calls the bank must do the same, because the bank's supply is its 113th node.
