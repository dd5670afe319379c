Decision delay on the extracted bank, attempt 2
===============================================

The slice was redrawn as one band of devices with a channel above and one below it, each terminal
going only to its own side, and nets with terminals on both sides joined by one metal3 connector.
The core halves were stacked, the first-stage and latch outputs moved next to the band, and every
track, stub and connector went to minimum width. The slice shrank from 282 um to 208 um.

With the tail switch at 4 um and L = 0.15 um the delay bench on the extraction (``signoff run
signoff/bank.toml``, code-zero form) met the row at every corner, slowest 2.39 ns at ss_cold and
-40 C (1.14 ns at tt, 0.71 ns at ff_hot). The tail switch then moved to L = 0.2 um to cut its
power-down leakage (failure note "Power-down leakage of the slice at any trim code"), and with the
same drawing comparator 6 no longer decided inside the bench's conversion window at ss_cold and
-40 C (``signoff run signoff/bank.toml`` on this revision's first merge). A trial with the tail at
6 um as one device gave 2.40 ns but did not fit its slot (DRC and a well short in LVS).
