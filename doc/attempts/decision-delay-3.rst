Decision delay on the extracted bank, attempt 3
===============================================

The comparator's wiring was compacted: the supply shields between the pairs were dropped (their
tracks left empty), the gain-stage and latch outputs cross the axis below the band only, and each
fine-trim weight is one multi-finger device. The slice shrank from 208 um to 184 um, and in slice 1
the gain-stage outputs went from 34.5 fF to 20.9 fF of wiring, the latch outputs from 21.9 fF to
18.4 fF and the first-stage outputs from 11.2 fF to 9.2 fF (failure note "Slow decisions on the
extracted bank" lists each step with its figure).

With the tail switch widened to 6 um the code-zero form of the delay bench met the row at every
corner (slowest 2.23 ns at ss_cold and -40 C). The delay bench now also fires at coarse +15 and -15,
each slice offset to its own trip point, and on that bench the same drawing gave 2.59 ns at ss_cold
and -40 C (``signoff run signoff/bank.toml`` on a merge of the two). A 6 um tail would also have
changed every converter row, which could not be rerun in time, so the tail stays 4 um at L = 0.2 um,
drawn as two 2 um halves about the axis.

On this drawing the delay bench on the extraction at ss_cold and -40 C (``signoff sim
signoff/bank.toml delay --corner ss_cold --at temp=-40``) gives 2.40 ns at trim code zero, 2.42 ns at
coarse +15 and 2.52 ns at coarse -15, against 2.5 ns. In each case comparator 6 decides after the
bench samples it, so the bench also counts one late decision. The next steps are the coupling that
each input still carries (about 1.2 fF to tail, fire and the first-stage outputs) and drawing the
latch with shared diffusion.
