Conversion common mode of the residual bench against the delay bench
====================================================================

The residual bench now measures each comparator's conversion common mode in its own run. In the
first cycle the six slices sit on a pair of floating plates at 4 mV around vcmt, set through NMOS
switches, and fire in conversion order with the delay bench's logic and edge buffers, and the
plates' common mode is held at each fire. At tt, sample 1 (``signoff sim signoff/caitrimsar.toml
residual --corner tt --samples 4``, folder ``build/signoff/residual_tt``, commit e05caa6) the common
mode falls from one comparator to the next, by -0.74, -1.19, -1.52, -1.77 and -2.03 mV against
comparator 1 for comparators 2 to 6. The delay bench at tt and 27 C on the same bank (``signoff sim
signoff/caitrimsar.toml delay --corner tt --at temp=27``, folder ``build/signoff/delay_tt27``)
prints rises of +0.60, +1.25, +1.85, +2.51 and +3.09 mV, the constants that the residual bench used
before. A two-cycle run of the same deck at tt with mismatch switched off gave -0.69 to -2.18 mV, so
the mismatch sample is not the cause.

Since the kick cancellers went in, each comparator moves the plates by well under a millivolt on
balance, but within a decision the common mode swings by several millivolts and settles again, and
the next fire comes 0.4 ns after the ready before it, on the tail of that swing. The value held at a
fire therefore follows small differences between the two benches: the output loads (kit inverters on
their own supply here, the delay bench's own inverters on the bank's supply), the 1 ohm switches
between the edge buffers and the bank's fire pins, and the state of the slices before the first
fire. Neither bench shows the common mode that the sampler and the ready chain give a real
conversion.

At ff_hot, sample 1 (``signoff sim signoff/caitrimsar.toml residual --corner ff_hot --samples 2``,
folder ``build/signoff/residual_ff_hot``, commit 535b00f) the rises are -0.27, -0.26, -0.10, +0.02
and +0.21 mV, against +0.78 to +3.95 mV in the old constants. The residual offsets hardly move
with either. At tt, sample 1 every comparator's trip point at its conversion common mode equals the
one at the calibration common mode to the search's 0.05 mV step (0.50 mV worst after trim), and at
ff_hot, sample 1 they differ by at most 0.05 mV (1.50 mV worst after trim, 1.45 mV at the conversion
common mode).

Fix: none yet. The plates' common mode at each fire of the convert bench, through the sampler and
the ready chain, would give the rises that a conversion meets, and the residual bench could then be
checked against it at every corner.
