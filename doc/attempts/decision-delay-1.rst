Decision delay on the extracted bank, attempt 1
===============================================

The first drawing placed every device of the slice in one row, each in a slot of its own, with one
metal2 channel of tracks between the pfets and the nfets. Its tracks ignored the two sides of the
comparator, and the delay bench on the extraction read wrong decisions at tt (failure note "Wrong
decisions on the first extracted bank"). The channel was then made mirror-symmetric, with the pairs
that cross the axis twisted on it between vdd shields.

With that drawing the delay bench on the extraction (``signoff run signoff/bank.toml``, tail switch
4 um at L = 0.15 um, code-zero form of the bench) gave 1.80 ns at tt and -40 C and 1.29 ns at tt and
125 C. At ss_cold and -40 C comparators 1 to 4 took 3.13 to 3.27 ns and comparators 5 and 6 never
decided inside the conversion window, so the row had no value. Each latch output carried 44 fF of
wiring and each gain-stage output 49 fF, against about 15 fF of device load, in a slice 280 um long.
