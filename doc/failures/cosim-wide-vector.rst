d_cosim vectors wider than 32 bits
==================================

A first wrapper sent the 60-bit trim bus out as one vector. In ngspice the upper bits came
back as copies of the lower ones (bit 32 of a 40-bit test vector read bit 0), because the
Verilator shim that vlnggen compiles builds its bit masks as ``1 << i`` on a 32-bit int, and
it cannot compile a port wider than 64 bits at all. Every d_cosim vector is now 32 bits or
less, so the trim bus leaves as two 30-bit halves and the helpers' codes as 24-bit pairs.
The shim wires several vectors in the order of Verilator's header, which sorts ports by width
class and then keeps their declared order, so the Makefile compares that order with the one
each wrapper documents and fails the build when they differ.
