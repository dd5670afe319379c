Well settling short of five time constants at ss_cold
======================================================

The well step bench (``signoff sim signoff/caitrimsar.toml well_step --corner ss_cold``) steps all six
coarse codes from 0 to +12 together while the comparators fire at 40 MHz, and reads every trimmed
well 50 ns later, at the end of the two default settling cycles. With the 15 string segments at
2.85 x 0.95 um and the bottom leg at 0.69 x 62.2 um the wells were 1.72 mV from their level out of a
145 mV step, 4.44 time constants. A run with every resistor of the string doubled in parallel
reached 7.38 time constants, so about 80% of the time constant (9.0 of 11.3 ns) is the string's own
resistance at tap 12 and the rest is the tap path and the well in each slice.

The string now has every resistance at three quarters of its old value, with the same tap
fractions: the segments are 5.73 x 2.04 um, whose heads are a third of their resistance instead of
nearly half, and the bottom leg is 0.69 x 46.4 um. The same bench now reaches 5.52 time constants
at ss_cold (0.58 mV left of 144 mV) and 6.97 at tt. The string draws 126 uW at tt (it drew about
95 uW before), a little over the 120 uW that the power budget gives it.
