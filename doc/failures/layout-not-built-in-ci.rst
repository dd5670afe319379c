Bank layout missing from the CI build
=====================================

The first clean-clone CI run with the bank's own configuration ended SIGNOFF FAIL for it: DRC, LVS,
extraction and the planted layout fault all reported that build/layout/bank.gds did not exist. The
layout target had been added to the Makefile, but ``make all``, which ``.ci/run`` calls before the
checks, still built only the netlists and the d_cosim libraries, and the development trees had their
GDS from earlier ``make layout`` runs. ``make all`` now builds the layout too, and a fresh clone with
an empty HOME was checked with ``make clean``, ``make all`` and ``signoff run signoff/bank.toml``.
