Wrong decisions on the first extracted bank
===========================================

The first drawing of the slice packed its metal2 channel tracks left edge first, with no regard to the two sides of the comparator. The delay bench on that extraction (tt, -40 C and 125 C) read three and four wrong decisions out of twelve at the bench's 8 mV differential input, and the slowest decision took 1.65 ns against 0.50 ns on the schematic. No mismatch was simulated, so the offset came from the wiring.

The extraction showed why. The gainn track lay beside the fire track for most of its length and picked up 8.7 fF of coupling to it, while gainp had none. outp had 9 fF to fireb and outn had none, and the finep8 node carried 27 fF against 14.5 fF on finen8. When fire rises, the kick lands on one gain node only, which is worth far more than 8 mV at the input.

The channel is now mirror-symmetric. Pairs whose wires stay on their own side of the axis (the latch stacks and the fine-shunt nodes) share one track with mirrored spans. The four pairs that cross the axis (gain, latch output, first stage and input) run on two adjacent tracks of equal span between vdd shields and swap tracks at the axis, so that the stubs on each side land on the upper track. After the change the gain nodes of a slice agree within 0.02 fF (48.9 fF each) and their coupling to fire, fireb and rdyb is 1.08 fF against 1.07 fF.
