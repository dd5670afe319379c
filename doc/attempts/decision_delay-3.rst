Decision delay on the extracted bank, attempt 3
===============================================

The core halves were stacked. The magnitude switches and the latch pfets hang from the top of the
band, and the sign legs (in a vdd well of their own), the gain nfet, the first-stage reset and the
latch nfets stand under them, which shortened the slice from 282 um to 208 um. In the upper channel
the first-stage and latch-output pairs moved ahead of the input pair, next to the band.

With the delay bench on the extracted bank at ss_cold and -40 C (``signoff sim signoff/bank.toml
delay --corner ss_cold --at temp=-40``, 62 s of analysis), comparators 1 to 5 took 2.32, 2.40, 2.48,
2.58 and 2.67 ns, comparator 5 decided wrongly and comparator 6 never fired. On the schematic the same
run gives 0.97 ns.

A stage-by-stage trace of comparator 1 on the extraction at ss_cold and -40 C showed the tail to
first-stage step at 680 ps (270 ps on the schematic) and the first stage to gain-stage step at
618 ps (250 ps). The first-stage outputs carry 14 to 15 fF of wiring on about 9 fF of device load,
and the gain-stage outputs 43 fF on about 15 fF. Roughly half of the wiring is coupling to the
supply shields and the substrate, and the other half is the stubs and connectors of a layout whose
devices each take a 1.5 um slot of their own. Meeting 2.5 ns at ss_cold needs about half of that
wiring again. That means devices with shared diffusion (the fine-trim legs and the latch), which the
side-contacted single devices of this script cannot give, or a faster gain stage, which is a change
of the schematic.
