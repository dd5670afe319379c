Trip search span at full trim
=============================

The trim helper first searched every trip point on an 11-bit code of 0.05 mV steps, a span
of about 51 mV each way. A behavioural run with a 4 mV coarse step, a 0.6 mV fine step and
offsets up to 31 mV put the trip point at codes (+15, +15) and (-15, -15) between 38 and
107 mV, so most range searches stopped at the end of the code and would have reported the
span instead of the trim reach. The two range searches now run on 12 bits (102 mV each way)
with the same step, the codes leave the helper as 12-bit numbers, and a clip flag is raised
whenever any search result lands on the end of its range.
