Convert bench at tt: no operating point and a run past 93 CPU minutes
=====================================================================

With the kick cancellers in the slice and the bank's extraction in the converter, the convert bench
at tt (40 MHz and 60 MHz) found no operating point by gmin stepping, true gmin stepping or source
stepping, and went on from ngspice's transient operating point. Its runs had taken more than 93 CPU
minutes each after 95 minutes of the clean-clone CI run of fd68f65, where the same bench took 35.3
CPU minutes at tt on the extraction before the cancellers. A single run at tt outside CI
(``signoff sim signoff/caitrimsar.toml convert --corner tt --at fclk=40e6``) stopped at the
60-minute time-out that the bench had then. At ss_cold and ff_hot the operating point converged at
once, and the runs took 36.1 and 39.5 CPU minutes.

The cause is not found. The cancellers are the only change, and they add at tt a channel between
fireb and each floating top plate, which the operating point has to resolve at every slice. Nothing
was run to separate that from the rest of the circuit.

Fix: not found yet. The rows convert_typical and power are listed as open, and ci_time with them.
The first step is the operating point alone (the deck's ``tran`` replaced by ``op``), with and
without the cancellers, which takes seconds.
