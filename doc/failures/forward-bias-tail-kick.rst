Forward bias above 0.3 V from the tail kick
===========================================

The first trim bench run at tt (``signoff sim signoff/caitrimsar.toml trim --corner tt``) printed a
largest source-to-well forward bias of 0.308 V at coarse code +15, against the specification's
0.3 V. The string put tap 15 at 0.14 vdd below vdd (0.252 V at 1.8 V), and the input pair's common
source node rises about 55 mV above vdd when the tail switch turns off, because the rising gate of
that switch couples through its gate-drain overlap into the floating tail node. The static budget
had no room for that kick, and at 1.98 V the static part alone is 0.277 V.

The string now spans 11% of vdd (tap 15 at 0.198 V below vdd at 1.8 V, 0.218 V at 1.98 V), by a
longer bottom leg. The coarse reach falls by about a fifth, which the trim bench's range_mv shows at
each corner.
