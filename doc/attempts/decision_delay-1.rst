Decision delay on the extracted bank, attempt 1
===============================================

The first drawing packed the slice's wiring into one metal2 channel between a pfet row and an nfet
row. Its tracks took no account of the two sides, so the extracted bank decided wrongly (failure
note "Wrong decisions on the first extracted bank"). This attempt made the channel symmetric. Pairs
that cross the axis got adjacent tracks swapped at the axis between vdd shields, pairs on their own
sides shared a track, and the ready NOR, its driver and the fire inverter moved next to the tail
switch.

The wrong decisions at tt were gone, but the bank was slow. With the delay bench on the extracted
bank (``signoff run signoff/bank.toml``), the slowest comparator took 1.80 ns at tt and -40 C and
1.29 ns at tt and 125 C. At ss_cold and -40 C comparators 1 to 4 took 3.13 to 3.27 ns, comparators
5 and 6 never fired inside the conversion window, and the figure could not be measured. Each run
took about 1 CPU minute.

The extraction showed why: each latch output carried 44 fF of wiring and each gain-stage output
49 fF, against about 15 fF of device load. One channel for every net made each slice 280 um long,
and every nfet terminal of a net near the top of the channel climbed the whole channel.
