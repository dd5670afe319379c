Early fire1 gate stalls the convert bench's time step
=====================================================

To start a conversion sooner, fire1 was taken from the middle of the clear delay: a NOR of cvb and
cvp2 (cve) fed an OAI gate, yf1 = !(cve & (calb | cvs)), in place of the inverter of cvs (attempt
record "Conversions at ss_cold on the extracted bank, attempt 1"). The convert bench at ss_cold then
stopped with "Timestep too small" at 1.6 ns (node xdut.xsampler.sampp named), after 311 s, while the
clock was still high and nothing in the converter switched.

We cut the run's deck down to its first 6 ns, with the same bridges and d_cosim (so trtol is 1) and
the chain swapped in the run's own cells file. With the old chain the cut run took 33 s of CPU and
308 time points. With the chain of attempt 1 it had not finished after 150 s. A run of its first
2.5 ns with every net saved showed that no net moved, yet ngspice took steps of a few picoseconds and
rejected a quarter of them. In some runs the operating point left the wake latch or some bit latches
at mid-supply, but with every latch set to a rail by .ic the run still crawled, and chains that ran
fast had mid-supply wake latches too, so the metastable start is not the cause.

The stall follows the early fire1 path alone:

.. list-table::
   :header-rows: 1

   * - Chain in the 6 ns cut
     - CPU time
   * - attempt 1 with yf1 back to an inverter of cvs
     - 36 s
   * - the OAI gate with cvs on all three of its inputs, no cve
     - 28 s
   * - the cve NOR kept but driving nothing (every latch set by .ic)
     - 31 s
   * - attempt 1, or the OAI on cvp1 in place of cve, or an AOI form of it
     - not finished after 150 s

We did not find why a gate on one of these clear-delay nets should hold the time step down while
the circuit is at rest.

Fix: fire1 still follows cvs. It starts earlier because the clear delay's four inverters went from
L = 0.3 um to L = 0.2 um, a chain whose 6 ns cut took 28 s (attempt record "Conversions at ss_cold
on the extracted bank, attempt 2").
