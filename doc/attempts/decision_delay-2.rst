Decision delay on the extracted bank, attempt 2
===============================================

The slice was redrawn as one band of devices with a channel above and a channel below it.
Upward terminals (hanging pfets) went to the upper channel and downward terminals (standing
devices) to the lower one, and nets with terminals on both sides were joined by one metal3
connector across the band. The tail switch, the fire inverter and the ready logic stood under the
input islands. Crossing pairs swapped tracks exactly on the axis, so that each mirrored pair kept
its own span, and only the input pair and the first-stage outputs kept a common span.

With the delay bench on the extracted bank at ss_cold and -40 C (``signoff sim signoff/bank.toml
delay --corner ss_cold --at temp=-40``, about 1 CPU minute), comparator 1 took 2.39 ns, comparator 5
took 2.76 ns and decided wrongly, and comparator 6 never fired. A variant with an empty track beside
every shield was slower (2.53 ns at comparator 1), because its longer stubs cost more than the wider
spacing saved.
