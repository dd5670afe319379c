Smaller ready chain stops the convert bench on a time step
==========================================================

The 447-transistor ready chain stopped the convert bench at tt twice with "Timestep too small" (a
step of 1.25e-22 s, node vinp named), and in both runs ngspice took about five Newton iterations
more a time point than with the old chain. Up to each stop every decision matched the run of the
old chain in the same bench: calibration in the first run, calibration and the first five level
codes (2, 62, 6, 58 and 10) in the second.

The first cut stopped at 452 ns, in calibration, 0.8 ns after a rising clock edge. A rerun of that
stretch with more nodes saved stopped at the same instant, while fire2 to fire6 were falling
together. In that cut one inverter of cvs with a 1.68 um pfet drove the reset input of all five
fire gates (about 25 um of gate with the Miller charge of five 3.78 um pfets), so cvsb rose over
0.4 ns and the five fires fell slowly and in step. The old chain gave each fire its own small
NAND gate. We widened that inverter three times (5.04 um pfet, 1.68 um nfet). The run then passed
452 ns but stopped at 888 ns, in the sixth level conversion, still at 26 iterations a time point
against 5 for the old chain.

The cause is not found. The slow shared edge was one hazard but not the whole one. The gates that
differ most from the old chain are the keeper latches (a set stack against an L = 0.3 um keeper)
and the always-on fire gates. In the saved stretch fire2 and fire6 rose about 60 mV above vdd on
the Miller charge of the reset edge, but fire1, whose gate is unchanged, rose 90 mV. Those gates are
the first places to look, each in a short run of a few conversions with the iteration count
printed.

Until the cause is found and the convert bench runs through at every corner, the smaller chain is
not taken.
