Power-down leakage of the slice at any trim code
================================================

The convert bench calibrates near code zero, so its power-down current at ff_hot (7.45 uA) never saw
the trim-decode inverters with their inputs high. The standby bench, which holds every trim bit at
one in power-down, drew 16.1 uA at ff_hot. A pfet_01v8 at L = 0.15 um leaks about 0.21 uA per um
there with its gate at the supply, against 1.2 nA per um at L = 0.2 um and 0.2 nA per um for an
nfet_01v8 at L = 0.15 um (single devices at ff, 1.98 V, 125 C). In power-down each slice left four
kinds of such pfet across the full supply: the ten trim-decode inverters wherever their bit is one,
the pd inverter, the tail switch (its drain reaches ground through the input pair and the first-stage
reset), and the ready driver (rdy is low).

Those pfets now use L = 0.2 um at their old widths. The standby bench then gave 4.20 uA with every
trim bit set and 4.16 uA with alternating bits at ff_hot. The tail switch loses a little drive, and
the delay bench at ss_cold, -40 C went from 1.06 ns to 1.09 ns (with the input pair split into four
fingers in the same run).
