Ready chain
===========

The ready chain turns the six comparators' decisions into the code and into the moves of the DAC's
bottom plates. Each comparator k raises rdy k with one of its outputs (outp k for a 1, outn k for a 0).
The chain latches that decision, switches bit k's pair of plates from vcm to the references, and once
the switch gates have moved it fires comparator k+1. Comparator 6 decides the LSB and moves no plate.
The chain also gives done, applies the undecided-bit rule when the clock rises before the conversion
has finished, and gates its own supply in power-down.

The schematics are written by ``xschem/ready_chain.py`` (``python3 xschem/ready_chain.py`` from the
project's root), which draws every cell below with wires along its signal path. Edit the script,
never the schematics.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - conv
     - input
     - high while the converter converts, from the sampler's phase generator
   * - cal
     - input
     - high in calibration: every comparator is fired at once and no plate moves
   * - pd
     - input
     - high powers the chain down and holds every switch open
   * - outp1..6, outn1..6, rdy1..6
     - input
     - each comparator's outputs and its ready signal
   * - fire1..6
     - output
     - starts comparator k
   * - bp16, bp8, bp4, bp2, bp1, bn16 .. bn1
     - inout
     - bottom plates of the DAC, named by weight
   * - bpd, bnd
     - inout
     - dummy plates, parked at vcm
   * - vrefp, vrefn, vcm
     - input
     - references and their midpoint
   * - d5..d0, done
     - output
     - code and completion, held low while asleep
   * - vdd, vss
     - supply
     - the always-on supply; the chain makes its own gated rail vddg

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Placed
     - Contents
   * - ``ready_bit``
     - bits 1 to 5
     - the bit latch, the decision (decb, dec), the reference drive (xp, xn), and the step that fires
       the next comparator (onb, t, yf, fire)
   * - ``chain_latch``
     - in every bit, and alone for bit 6
     - the set gates sbp = NOT(cv · sbn · (rdy · outp + late)) and sbn = NAND4(rdy, outn, cv, sbp), two
       NAND set/reset latches qp and qn, cleared by clrb, and the deadline (dlb, late) of the forced
       decision
   * - ``chain_switch16`` .. ``chain_switch1``
     - beside bits 1 to 5
     - the always-on drivers gp, gn = NOR(hold, xp or xn), the park driver, and the six low-Vt switches
       of that weight
   * - ``chain_code``
     - bits 2 to 6
     - the code output with the undecided-bit rule (w, v, u and the always-on driver d)
   * - ``chain_*`` gates
     - in the cells above
     - one gate each, with its sizes and the order of its stacks

Bits 1 to 5 share one cell. What differs between them is only the size of their switches and of the
drivers that move them, so that sits in the switch cell of each weight (16 and 8 have the wider
drivers). Bit 6 has no plate, so it is the latch and its decision gate alone, with the nmos of the
decision gate widened since decb6 drives the done tree and the code. The first fire comes from the
shared logic, since no bit precedes it, and bit 1's code is a single always-on NOR of qn1.

Operation of one bit
--------------------

While conv is low every latch is held and every switch is open. conv rises, and the clear pulse (clrb
low for about the delay of four inverters) resets both halves of every latch, after which cvs rises.
cvs fires comparator 1 through the shared first fire stage.

When comparator k decides, rdy k rises with one output high. The set gate of that half pulls sb low, and
the latch sets qp (a 1) or qn (a 0). decb k falls, which marks the bit decided for done and the code.
drive (NOR3(cvb, cvp4, cal), that is cvs outside calibration) is high, so xp = NAND3(qp, drive, qnb)
falls (or xn with qn and qpb), and the always-on NOR in the switch cell raises gp (or gn). That closes
bp to vrefp and bn to vrefn for a 1, or the reverse for a 0, and the same set half releases the park
driver, so the plates leave vcm. gp or gn also pulls onb low, t rises and yf falls, and the always-on
fire NOR raises fire k+1. The next comparator therefore fires from the switch gate itself, one NOR and
two NANDs after it.

The two halves are exclusive. A slow decision can raise rdy while both comparator outputs still sit
near their metastable level (about 1.15 V at ff_hot), so each set gate takes the other's output as a
fourth input and the pair forms a cross-coupled latch that sets one half only. A reference is also
driven only when its own half is set and the other is clear, so a bit that still ends with both halves
set drives neither switch and fires nothing (failure note "Both halves of a bit set by a slow
decision"). The set gates are blocked only by each other, not by the latched half, so a comparator that
raises both outputs and then lets the first one fall can still set the second half after the first
(failure note "Code 27 at comparator 1's trip point at tt"); that is not fixed yet.

In calibration cal is high and calb low. drive stays low, so xp and xn stay high and the plates stay
parked, and t stays high, so yf follows cvs alone and every comparator fires together and decides on its
own offset.

Forced decision
---------------

A comparator with a tiny residue regenerates slowly, and in an asynchronous chain its delay is taken
from every later bit. At ss_cold a comparator near its trip point can take 9 ns, half the conversion
phase, after which the later comparators are cut off with large residues and the code is off by
several LSB. Each bit therefore sets its p half itself once its comparator has been undecided for a
deadline. A 1 forced on a residue that is truly a little negative costs at most 1 LSB, because every
later bit then sees a negative residue and decides 0, and a forced 1 on a positive residue is the
right decision. The later bits keep their time.

The deadline starts from this bit's own comparator fire (fire1 from the shared logic for bit 1, the
fire output of bit k−1 for bit k), which is the ``start`` input of the latch. fire drives a starved
inverter (pfet 0.42/0.15, nfet 0.42/4) whose output dlb carries an nmos capacitor of W = L = 1.5 um,
and late = NOR2(dlb, cal) rises once dlb has fallen to the NOR's threshold. The p set gate is one
complex gate, sbp = NOT(cv · sbn · (rdy · outp + late)), so late sets the p half only while the n half
is clear, and the two set gates still form the cross-coupled pair that lets one half set. A decision
of 0 that arrives first wins, and one that arrives after the forced 1 is ignored. The forced half then
drives its switch and fires the next comparator as a normal decision does. In calibration cal holds
late low, so that each comparator decides its own offset with no limit of time. Between conversions
fire is low and the short pfet recharges dlb within the tracking phase.

Bit 6 has the forced decision too. A level near a transition of comparator 6 leaves it with a tiny
residue, and without a deadline it can still be undecided when the clock rises. The undecided-bit
rule would keep that code within 1 LSB, but done would not rise in that conversion, so a conversion
would be missing from the output and the done timing would depend on the input. With the deadline,
done rises a bounded time after fire6 at every level, and the code error stays at most 1 LSB. It costs
the same nine devices as in the other bits.

The deadline was measured on the chain's netlist alone at each corner, with every comparator held
undecided (rdy, outp and outn low), the plates loaded with 2 pF down to 0.125 pF by weight and each
fire with 10 fF, one conversion after a power-down release, so that every bit is forced in turn. The
deck is the deadline bench (``signoff sim signoff/caitrimsar.toml deadline --corner C``), which has
no row.

.. list-table::
   :header-rows: 1

   * - Corner
     - fire1 to late1 (ns)
     - fire6 to late6 (ns)
     - forced bit, fire k to fire k+1 (ns)
     - forced bit 6, fire6 to done (ns)
     - conv to fire1 (ns)
   * - ss_cold
     - 2.56
     - 2.66
     - 3.42 to 3.48
     - 3.17
     - 1.22
   * - tt
     - 1.98
     - 2.02
     - 2.55 to 2.60
     - 2.39
     - 0.79
   * - ff_hot
     - 1.91
     - 1.96
     - 2.39 to 2.43
     - 2.26
     - 0.61

In the converter the comparators load each fire a little more, and the transitions bench at ss_cold
with every fire, ready and late saved (a scratch copy of the transitions run at ss_cold, group 1, with more nodes saved) puts late 2.58 to 2.62 ns after fire1 and 2.69 to
2.75 ns after the fires of bits 2 to 6.

The deadline has to clear the slowest decision at a quarter LSB. The bank's delay bench, run on the
extraction with ±1.95 mV on its plates (3.9 mV differential, a quarter LSB with no loss to the top
plates' parasitics), gives these times from fire to ready over every comparator, both signs and trim
codes zero and coarse ±15 (``signoff sim signoff/bank.toml delay --corner C --at vhalf=0.00195``,
commit c1adb2c). The bench runs each corner at −40 C and 125 C, and the slowest decision was at trim zero
in every run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - Slowest quarter-LSB decision (ns)
     - Deadline in the chain deck (ns)
     - Margin (ns)
   * - ss_cold, −40 C
     - ``delay --corner ss_cold --at vhalf=0.00195``
     - 2.16
     - 2.56
     - 0.40
   * - tt, −40 C and 125 C
     - ``delay --corner tt --at vhalf=0.00195``
     - 1.22 and 1.00
     - 1.98 (27 C)
     - 0.76 or more
   * - ff_hot, 125 C
     - ``delay --corner ff_hot --at vhalf=0.00195``
     - 0.67
     - 1.91
     - 1.24

In the converter at ss_cold, levels 0.25 LSB above a transition of comparators 1 to 3 took 2.15 to
2.25 ns from fire to ready, and none was forced. The transitions bench converts on a nominal bank at
trim zero, whose comparators trip a little below the ideal transitions, so the levels 0.25 LSB below a
transition sit closer to the trip point. Of those, 47.75, 15.75 and 55.75 LSB decided 0 at 2.64 to
2.65 ns, just before the deadline, 7.75 LSB at 2.39 ns, and 31.75 LSB was forced and read 32, 1 LSB
high. Every level 0.03
and 0.1 LSB below a transition of comparators 1 to 3 was forced and read 1 LSB high, as intended.

Conversion time
---------------

A conversion at ss_cold with one forced bit takes the conv to fire1 step, five normal bits, the forced
bit, and the step from the last decision to done. In the saved run at ss_cold a normal bit with a large
residue takes 1.5 to 2.0 ns from fire to ready and 0.73 to 0.87 ns from ready to the next fire (a 1
is slower than a 0), a forced bit 3.47 to 3.56 ns from fire to fire, bit 6 0.46 to 0.49 ns from
ready to done, and conv to fire1 1.33 ns. The slowest conversions end 19.07 ns after the clock falls
(47.75 LSB, bit 2 deciding 0 at 2.65 ns), against 18.06 ns (85% of the 21.25 ns phase at 40 MS/s).
Conversions with no slow bit end at 18.34 to 18.42 ns (32.25, 8.25 and 48.25 LSB), and the settling
conversion at the centre of code 31, whose bits 2 to 6 all decide 1, at 19.06 ns. The forced decision bounds the slow bit, but the normal bits
at ss_cold are too slow for the 85% budget (failure note "Conversions at ss_cold still end after 85%
of the phase"). We kept the deadline where the margin over the quarter-LSB decision is 0.4
ns at ss_cold. A shorter one would save at most that on a conversion with a forced bit, which would
still end after 85% of the phase, and would start to force normal decisions.

If the clock rises before every bit has decided, d of the first undecided bit reads 1 and every later
one reads 0 (w k = NAND(decb k, dec k−1), v k = NAND(qpb k, w k)), so an unfinished conversion is off
by at most 1 LSB.

In power-down the header opens and a small nfet discharges vddg. Every gate that drives a switch, a fire
or an output sits on vdd and is forced by hold or asleep, so the switches stay open and the comparators
idle while vddg is down. hold = NAND(vddg, pdb), buffered, is high in power-down and stays high after
pd falls until vddg is well above half the supply, because the gates on vddg that feed the switch and
fire drivers read low until their rail is up (failure note "Switches and fires at power-down
release"). The wake latch keeps asleep high until the first conversion after release.

Converter figures with the forced decision
------------------------------------------

Every run below is on commit c1adb2c, on the drawn bank's extraction with a nominal bank, at 40 MS/s
with the 15% duty clock unless stated, one ngspice thread a run.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Run
     - Figures
   * - convert, tt, 40 and 60 MS/s
     - ``convert --corner tt``
     - code_error_lsb 0 at both rates, first_code_error_lsb 0, first_valid_ns 26.07 (40 MS/s) and
       20.63 (60 MS/s), power 0.564 mW at 40 MS/s (chain 0.183 mW) and 0.790 mW at 60 MS/s
   * - trip, ss_cold, comparator 1, calibrated
     - ``trip --corner ss_cold --at fclk=40e6 --at comparator=1``
     - error_lsb 1, unfinished 0, trip bracketed between −2.9300 and −2.9225 mV
   * - trip, ss_cold, comparator 6, calibrated
     - ``trip --corner ss_cold --at fclk=40e6 --at comparator=6``
     - error_lsb 1, unfinished 0, trip bracketed between 16.8450 and 16.8525 mV
   * - trip, tt, comparator 1, calibrated
     - ``trip --corner tt --at fclk=40e6 --at comparator=1``
     - error_lsb 5, unfinished 0: 1.2800 mV, within 7.5 uV of the trip point, read 27 (failure
       note "Code 27 at comparator 1's trip point at tt")
   * - trip, tt, comparator 6, calibrated
     - ``trip --corner tt --at fclk=40e6 --at comparator=6``
     - error_lsb 1, unfinished 0, trip bracketed between 20.9175 and 20.9250 mV
   * - transitions, ss_cold, comparators 1 to 3
     - ``transitions --corner ss_cold --at fclk=40e6 --at group=1``
     - error_lsb 1, unfinished 0, slowest_done_pct 89.5
   * - transitions, ss_cold, comparators 4 to 6
     - ``transitions --corner ss_cold --at fclk=40e6 --at group=2``
     - error_lsb 1, unfinished 0, slowest_done_pct 88.4
   * - transitions, ff_hot, comparators 1 to 3
     - ``transitions --corner ff_hot --at fclk=40e6 --at group=1``
     - error_lsb 1, unfinished 0, slowest_done_pct 36.8
   * - transitions, ff_hot, comparators 4 to 6
     - ``transitions --corner ff_hot --at fclk=40e6 --at group=2``
     - error_lsb 1, unfinished 0, slowest_done_pct 37.0

At ss_cold every code is within 1 LSB and every conversion finishes, but done comes later than 85%
of the phase. At ff_hot, where levels a little above a transition of comparators 2 to 5 read up to 12 LSB
high before the halves were made exclusive (failure note "Both halves of a bit set by a slow
decision"), every level now reads within 1 LSB. The levels that read one code low at ff_hot on the
low side of comparators 3 to 6 (8.03, 4.03, 4.10, 2.03 to 2.25 and 1.03 to 1.25 LSB) are not forced
decisions, since a forced bit reads 1. The converter's transitions there sit above the ideal ones,
those of codes 2 and 1 by more than 0.25 LSB.

Comparison with the flat chain
------------------------------

The drawing by cells was checked against the flat schematic of 87fa795 before any change of circuit.
Both netlists were built with ``make build/xschem/ready_chain.spice`` from ``git archive`` copies of the
two commits in a scratch folder, and compared by netgen, which flattens the new hierarchy:

.. code-block:: sh

   netgen -batch lvs "old/build/xschem/ready_chain.spice ready_chain" \
     "new/build/xschem/ready_chain.spice ready_chain" \
     $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs.out

.. list-table::
   :header-rows: 1

   * - Netlist
     - Commit
     - Devices
     - Nets
   * - flat schematic
     - 87fa795
     - 619
     - 331
   * - bit cells
     - 2909f37
     - 619
     - 331

netgen reported "Cell pin lists are equivalent." and "Final result: Circuits match uniquely.", with no
property errors (W, L and nf of every device, and the order of every series stack, are the same).
The circuit has changed since. The exclusive halves and the release hold brought the chain to 657
devices, and the forced decision adds nine to each of the six latches (the deadline inverter, its
capacitor, the late NOR and two more devices in the p set gate), for 711.
