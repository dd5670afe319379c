Fine codes that repeated the code before them
=============================================

The circuit of this record is on branch slice (commits 24c63b8 to 6924031), kept on main's history
through a merge that leaves main's tree unchanged; main still has the fine trim of the previous
drawing, whose faults are review case M1.

In part 2 of the trim bench on the extracted bank, a fine-code search often returned the trip point
of the code searched just before it, within 0.05 mV. On the drawing of commit f2e0b4b at ff_hot
(``signoff sim signoff/caitrimsar.toml trim --corner ff_hot --at part=2``) the fine shifts read
+2.25, +4.75, +4.70, +9.70, +9.65, +14.40 and +14.35 mV for codes +1 to +7, so every other search
stood still and the next one made up two codes at once. At ss_cold the five codes of a block moved
the trip point by 0 to 0.4 mV in all, against about 0.15 mV a code between the first codes of the
blocks. The failure note "Fine trim weights set by wiring, and a common-mode load that moved with
the code" saw the same on the drawing before, as even codes repeating odd ones.

Cause
-----

The levels of the fine decode run on tracks beside the well nets, and in slice 4 welln couples
7.4 fF to driven1 and 6.1 fF to drivep1, wellp 6.7 fF to movep4 and 5.1 fF to driven8. The well
that the coarse code leaves at vdd is held only by its 0.42 um tie pfet, so a level that switches
kicks it. At ss_cold welln moved by +16 to +21 mV or by -31 mV at a code change and took about two
cycles to come back, at ff_hot it was still 1.6 mV to 1.9 mV off at the end of the first decision.
A chained search makes its first decision at the trip point found before, in the cycle in which the
code changes. Through the body of the input pair the kick moved the trip point by more than the
fine step, the first decision fell the wrong way, and a successive-approximation search cannot come
back over its first decision. Searches after a kick of one sign stood still, those after the other
sign went on. The searches that followed a settled start (the first code of every block) lie on a
straight line.

Fix
---

Each chained search now starts after two cycles in which the comparators fire at its centre while
the well recovers, and its centre lies 1.2 mV above the trip point found before, the way that the
codes of a chain move it, so that its first decision no longer falls on the old trip point
(``tb/search_seq.sv``, commits 21b034b and d6395f2). Part 1 grows from 310 to 368 cycles and
part 2 from 179 to 187 before the pd release.

The kick itself is left in the drawing. Calibration meets it too, because cal_ctrl gives settling
cycles to every new coarse code but decides on each new fine code at once, and the residual bench
has not yet been run on this drawing. The well nets want tracks away from the fine-trim levels, or
a shield between them, so that no decision after a fine-code change depends on how far the well
has come back.

With both changes, part 1 at ss_cold (commit d6395f2) reads the same trip points on all six slices
and repeats no code, but weight 1 there moves the trip point against its sign (attempt record "Fine
trim range and monotonicity, attempt 2"), which is a fault of the trim, not of the bench.
