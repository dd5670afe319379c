Residual offset at the conversion common mode on the extracted bank
===================================================================

With the converter's configuration switched to the bank's own extraction, the residual bench at
ff_hot (``signoff sim signoff/caitrimsar.toml residual --corner ff_hot --samples 4``) read
conversion offsets of 1.60, 4.85, 2.10 and 3.30 mV, against 3 mV. The offsets at the calibration
common mode stayed within 2.2 mV. On the schematic the same samples had read at most 2.6 mV.

Both misses are comparator 5, trimmed from +20.35 mV (sample 2) and +14.85 mV (sample 4). Its trip
point moved by -4.95 mV and -2.80 mV between the calibration common mode and the one that it meets
in a conversion, 92 mV higher, which is a quarter and a fifth of the trim that it carries. Across
the four samples the move takes the opposite sign to the offset that was trimmed and grows with the
rise, so the comparators that decide last lose most. The rise comes from the kicks of the
comparators before it on the floating top plates. On the extraction the delay bench reads 24.4 mV a
comparator at ff_hot, 16.9 mV at tt and 9.9 mV at ss_cold, about a fifth more than on the
schematic.

Fix: not found yet. The row is listed as open (residual_offset_conversion). The fix that we expect
to work is to cancel each comparator's own kick in the slice, so that every comparator decides near
the calibration common mode.
