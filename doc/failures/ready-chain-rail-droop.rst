Gated ready-chain rail drooped at conv rise
===========================================

The first power-gate header of the ready chain was a 4 um pfet_01v8. Its
on-resistance is about 700 ohm, not the 100 ohm we had assumed from the nfet,
and the gated rail fell from 1.8 V to 1.43 V during the clear at each conv rise
at tt. Gates on that rail then drove always-on stages with a gate 0.35 V below
vdd, which made the edges slow and wasted current. The header is now 24 um
at L = 0.2 um (four fingers), the rail carries about 0.7 pF of MOS decoupling that the
discharge device empties in power-down, and the heavily loaded conv buffer
moved to the always-on rail.
