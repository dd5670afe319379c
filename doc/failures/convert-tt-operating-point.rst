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

The operating point alone was then run from a copy of that run's deck, with its ``.spiceinit`` and
its ``tran`` replaced by ``op``. With the cancellers it failed all three stepping methods again
and was still in the transient operating point when it was stopped after 5 CPU minutes. The same
deck with the twelve canceller devices taken out of the bank's extraction converged at once, in 8
CPU seconds, with both top plates at 0.102 V. The cancellers are therefore what stops the
operating point at tt. At t = 0 the clock is low, so the top plates float and meet DC only through
gmin, and each plate now also carries the gates of two cancellers whose channels join fireb.

Two starts were tried on the operating point alone. A nodeset of both top plates at vcmt did not
help (gmin stepping still failing after 2 CPU minutes). With the clock source inverted at t = 0, so
that the clock is high and the top-plate switches hold the plates at vcmt, it converged at once (8
CPU seconds, both plates at 0.350 V).

Fix: not made yet. The convert bench should start in the track phase, with the clock high at
t = 0, and the whole bench must then be run again at every corner to show the same codes and first
valid code. Until then the rows convert_typical and power are listed as open, and ci_time with them.
