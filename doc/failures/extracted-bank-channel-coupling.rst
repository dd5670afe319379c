Wrong decisions on the first extracted bank
===========================================

The first drawing of the slice packed its metal2 channel tracks left edge first, with no regard to the two sides of the comparator. The delay bench on that extraction (tt, -40 C and 125 C) read three and four wrong decisions out of twelve at the bench's 8 mV differential input, and the slowest decision took 1.65 ns against 0.50 ns on the schematic. No mismatch was simulated, so the offset came from the wiring.

The extraction showed why. The gainn track lay beside the fire track for most of its length and picked up 8.7 fF of coupling to it, while gainp had none. outp had 9 fF to fireb and outn had none, and the finep8 node carried 27 fF against 14.5 fF on finen8. When fire rises, the kick lands on one gain node only, and the two sides no longer carry equal loads.

The wiring is now mirror-symmetric. Pairs whose wires stay on their own side of the axis (the latch stacks and the fine-shunt nodes) share one track with mirrored spans. Pairs that cross the axis (gain, latch output, first stage and input) run on two tracks with a supply shield between them and beside them, and swap tracks at the axis. After the change the gain nodes of a slice agreed within 0.02 fF (48.9 fF each), their coupling to fire, fireb and rdyb was 1.08 fF against 1.07 fF, and the bench read no wrong decision at tt. The layout of "Comparator bank layout" keeps the twist and the mirrored spans. It has since left the shield tracks empty to save capacitance, which keeps both nets of a pair beside the same neighbours (failure note "Slow decisions on the extracted bank").
