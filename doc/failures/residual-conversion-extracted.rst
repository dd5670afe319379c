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

Fix: each slice now cancels its own kick. Two kick cancellers, pfets of the input fingers' kind
with as much gate as one side of the input pair (two fingers of W 2 um and L 0.3 um on each input),
have their gates on inp and on inn, source and drain on fireb and body at vdd. As the comparator
fires, the tail's rise fills the channels of the input fingers while the fall of fireb empties the
cancellers' channels, so the floating plates keep their common mode. On the extraction comparator
6 now decides 3.1 mV above comparator 1 at tt and 27 C, 0.7 mV at ss_cold and -40 C and 4.0 mV at
ff_hot and 125 C, against 78.4, 46.8 and 113.2 mV before (delay bench at code zero, ``signoff sim
signoff/bank.toml delay --corner tt --at temp=27`` and ``signoff run signoff/bank.toml``). The
decision delay at ss_cold and -40 C fell from 2.19 ns to 2.01 ns. The residual bench at ff_hot
(``signoff sim signoff/caitrimsar.toml residual --corner ff_hot --samples 4 -j 2``) then read
conversion offsets of 0.50, 0.55, 2.20 and 0.90 mV. The sizing and the other runs are in the
attempt record "Residual offset at the conversion common mode, attempt 1".
