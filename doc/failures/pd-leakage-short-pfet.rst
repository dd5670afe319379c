Power-down leakage of minimum-length pfets
==========================================

The first power-down run at ff, 1.98 V and 125 C drew 6.3 uA from the ready
chain supply and 1.5 uA from the sampler supply, against budgets of 1 uA each.
A pfet_01v8 at L = 0.15 um leaks about 0.2 uA per um there, and every
always-on gate with its output low in power-down, as well as the 16 um header
of the gated rail, left such a device off across the full supply. At L = 0.2 um
the same device leaks about 1.2 nA per um, and at ss, 1.62 V and -40 C it loses
only about 20% of its drive. Every pfet on an always-on rail (sampler, header,
switch drivers, outputs) now uses L = 0.2 um, while the gates on the gated rail
keep L = 0.15 um. The same run then gave 8 nA for the sampler and 0.14 uA for
the ready chain.
