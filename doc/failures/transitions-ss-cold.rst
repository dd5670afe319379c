Unfinished conversions next to transitions at ss_cold
=====================================================

At ss_cold the transitions bench converts levels 0.03, 0.1 and 0.25 LSB either side of the
transitions of comparators 1 to 3 on the nominal bank with trim code zero (``signoff sim
signoff/caitrimsar.toml transitions --corner ss_cold --at fclk=40e6 --at group=1``, folder
``build/signoff/transitions_ss_cold``, commit 09afc84). Every one of the 30 conversions raised done
only after 95% of the 18.75 ns conversion phase. Four raised it after the clock rose (100.1% to
104.8%), and four never raised it within the period: 47.90, 15.90, 7.97 and 55.90 LSB. Eight codes
were wrong, by at most 3 LSB (47.90 read 44 and 15.90 read 12).

Even 0.25 LSB from a transition leaves less than 5% of the phase, and a smaller residue at any of
the first three comparators takes the rest of it (review case M11). The code is then read before
the later comparators have decided, and it can be off by more than the 1 LSB that a slow last
comparator would cost.

Fix: none yet. The conversion needs time in hand at ss_cold, from a faster slowest step or a longer
conversion phase, and a comparator still undecided after its share of the phase must be forced so
that the later ones keep their time.
