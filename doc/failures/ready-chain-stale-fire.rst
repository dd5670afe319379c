Stale decisions fired the later comparators early
=================================================

The settling delay that fires comparator k+1 started from the latch output
dec(k). At conv rise dec(k) still held the previous conversion until the clear
pulse had passed, and the park delay of fire1 ended before the cleared state
had crossed the settling delay. Fires 2 to 6 glitched high for about 0.4 ns at
the start of every conversion at tt. The delay now starts from a gated decision
that is low until the clear pulse has ended and while conv is low, so no
stale state reaches the fire gates.
