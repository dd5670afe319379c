Trip points shifted by a faster search clock
============================================

To save CPU time the residual bench was tried with its searches stepping at 100 MHz and only the
calibration at 40 MHz. On the same mismatch sample at tt every comparator's trip point before trim
moved by 0.6 to 0.75 mV in the same direction against the search at 40 MHz (comparator 2 read
-12.50 mV against -11.75 mV, comparator 6 -4.55 mV against -3.95 mV). The trims are zero in that
search, so the string plays no part, and the shift follows the shorter reset and recovery between
decisions. A shift of that size is a fifth of the residual limit, so every trip search of the
residual benches runs at the converter's 40 MHz. The trim bench keeps its 100 MHz searches, because
its figures are differences between trip points taken at the same rate.

The searches after trim now use a window of 9 bits (12.8 mV either way at 0.05 mV a step) instead
of a full search, which saves one decision a search. A trip point outside the window raises clip,
and the post script then fails the run.
