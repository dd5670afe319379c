Fine shunt bus offset and the fine step at ff
=============================================

The first fine trim put one sign switch on each gain-stage output and hung the four magnitude switches, each with a minimum MOS capacitor, on the shared node behind them. With the code at zero the shared node stayed attached to whichever gain node the sign chose, and its junctions alone moved the trip point by 26 mV at tt (slice trip search with driven inputs, 27 C), so the step from -0 to +0 was about 52 mV. The unit step was 2.4 mV, too close to the 3 mV limit once mismatch is added.

We now give every gain node its own series stack for each bit: the magnitude switch sits on the gain node, the sign switch behind it, and the stack's own channel and junctions are the capacitive shunt, with no MOS capacitor. At code zero neither side carries anything beyond the drain junctions of its own magnitude switches, which are the same on both sides.

The unit still grows with the corner (ff, 1.98 V, 125 C gives about three times the tt unit), and the effect of the load is superlinear, so with a 2 um gain stage the 3 to 4 step at ff was 4.4 mV. Widening the gain stage to 5 um and the NOR pull-ups to 4 um loads the gain nodes enough to bring the ff unit to 1.2 mV and the worst ff step (7 to 8) to 2.7 mV, with no measurable change of the decision delay.
