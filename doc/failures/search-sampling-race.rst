Trip searches read a reset comparator
=====================================

The first trim bench runs put the trip point at trim code zero at +6.9 mV at tt and +22 mV at
ff_hot, and some fine steps ran backwards, while a slice fired twenty times at a fixed input of
plus or minus 3 mV decided correctly every time at both corners. The bench sequencer sampled the
decisions on the rising clock edge, which is also the edge that resets the comparators through the
fire inverter. At the fast corners outp fell below the bridge threshold before the bridged clock
edge reached the sequencer, so some ones were read as zeros and every search drifted upward. The
same bias sat in the residual bench's calibration and in its searches alike, so it hid itself there.

The sequencer's clock now leads the firing clock by 0.5 ns, so the decisions are read while the
latches still hold them. The converter itself has no such race, because the ready chain holds the
code until the next conversion starts.
