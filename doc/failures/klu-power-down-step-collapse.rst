KLU step collapse in power-down
===============================

The margin bench holds the input at the centre of code 58 through power-down. At tt its
run stopped at 351 ns, the fourth clock edge after pd rose, with "timestep too small"
(1.25e-22 s, trouble with node vinp). It failed at the same point with coarse +15 and -15
on comparators 1 and 2 and with every code at zero, so the trims played no part. Before it
stopped, ngspice spent about as many Newton iterations on that one time point as on the
351 ns before it, and the transient analysis time went from 419 to 833 s. Whether the
earlier runs, which were stopped after more than 31 CPU minutes with an older deck, hung at
the same point was not checked.

The circuit was not the cause. The same deck with the input held at code 34 passed the
edge, and so did the original deck under SPARSE 1.3 and under KLU with a 1e15 ohm shunt on
every node (``rshunt``). KLU in ngspice has no absolute pivot tolerance, and in power-down
the collapsed ready chain leaves many nodes held only by junction leakage and gmin. We read
the failure as a bad pivot at that time point.

The bench now sets ``rshunt=1e15``. That adds at most 2 fA to a node, about 15 pA over all
7,589 equations, against a power-down current of tenths of a microamp. With it the eight
quarter-LSB codes at tt are the same as without it, and the whole run took 12.9 CPU minutes
(``signoff sim signoff/caitrimsar.toml margin --corner tt --at fclk=40e6``).
