Mismatch deck with no stop time
===============================

The first run of the mismatch bench (``signoff sim benches/mismatch.toml mismatch --corner tt
--samples 2``) stopped at once with "TSTOP is invalid", and every row read no value. Its control
block ran ``tran 100p $&tstop``, but the deck defined tstop only as a ``.param``, which the control
block can not read.

Fix: ``.csparam tstop={tstop}`` beside the one for tlevels (commit 8b277f4). The next run at tt
calibrated, converted and printed every code.
