Ready chain bit latches never cleared
=====================================

In the first ready chain the clear pulse was made from the buffered conv net,
which drives about 25 gate inputs and rose over some 400 ps at tt. The three
inverters of the pulse had switched before conv crossed the threshold of the
clear NAND, so the pulse dipped only to 1.5 V and the latches kept the
decisions of the previous conversion. Every fire then rose together after the
park delay and done stayed high. We now buffer conv on the always-on rail, take
the pulse from the first conv stage, and stretch it with four inverters of
L = 0.3 um. The clear pulse then reaches ground at every corner of the scratch
conversion testbench.
