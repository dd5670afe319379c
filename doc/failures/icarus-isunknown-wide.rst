Icarus $isunknown on wide concatenations
========================================

The reset check of the calibration testbench reported unknown outputs while every output
printed as 0 or 1. In Icarus 13, ``$isunknown`` of a concatenation wider than 64 bits returns
1 even when every bit is known (a 60-bit and a 5-bit zero give 1, a 60-bit and a 4-bit zero
give 0). The testbench now tests the reduction XOR of the outputs against ``1'bx``, which
Icarus gets right at any width.
