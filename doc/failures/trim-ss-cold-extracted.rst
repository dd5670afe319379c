Trim bench at ss_cold: a decision missed its cycle on the extracted bank
========================================================================

In the clean-clone CI run of fd68f65 the trim bench at ss_cold (``trim`` at ss_cold in ``signoff
run signoff/caitrimsar.toml``), on the bank's extraction with the kick cancellers, flagged that a
comparator had not decided within its cycle, so the post script stopped and none of its rows was
measured there. The run printed a forward bias of 0.237 V. At tt the same run read a reach of
45.75 mV, a largest fine step of 1.35 mV and a forward bias of 0.213 V, and the schematic had
decided every step at ss_cold.

The bench searches each trip point down to single fine steps, so the last decisions of a search
are made a fraction of a millivolt from the trip point. The extracted comparator at ss_cold is
about twice as slow as the schematic, so we expect that its slowest decisions there no longer fit
in the cycle. Which comparator and which step missed has not been read from the waveforms yet.

Fix: not found yet. The rows trim_range, fine_step and forward_bias are listed as open.
