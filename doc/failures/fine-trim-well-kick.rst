Fine codes that repeated the code before them
=============================================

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
sign went on. The bank's fine trim itself was not at fault: the searches that followed a settled
start (the first code of every block) lie on a straight line.

Fix
---

A chained search now starts 1.2 mV above the trip point found before it, the way that the codes
of a chain move it (commit 21b034b). A first decision that a kick turns the wrong way then still
leaves the new trip point inside the search as long as the step is under 1.2 mV, which holds at
ss_cold and tt. The ff_hot step of about 2.3 mV a code on the extraction is larger, so there the
bench still depends on the first decision. Two settling cycles before each chained search, in
which the comparators fire at the search's centre while the well recovers, would remove that
dependence at the cost of about 60 cycles in part 1; that change has not been run yet. In the
drawing, the well nets want tracks away from the fine-trim levels, or a shield between them,
because calibration changes fine codes too and would meet the same kick in its first decision
after a change.
