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
     - the set gates sbp = NAND4(rdy, outp, cv, sbn) and sbn = NAND4(rdy, outn, cv, sbp), and two NAND
       set/reset latches qp and qn, cleared by clrb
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
decision").

In calibration cal is high and calb low. drive stays low, so xp and xn stay high and the plates stay
parked, and t stays high, so yf follows cvs alone and every comparator fires together and decides on its
own offset.

If the clock rises before every bit has decided, d of the first undecided bit reads 1 and every later
one reads 0 (w k = NAND(decb k, dec k−1), v k = NAND(qpb k, w k)), so an unfinished conversion is off
by at most 1 LSB.

In power-down the header opens and a small nfet discharges vddg. Every gate that drives a switch, a fire
or an output sits on vdd and is forced by hold or asleep, so the switches stay open and the comparators
idle while vddg is down. hold = NAND(vddg, pdb), buffered, is high in power-down and stays high after
pd falls until vddg is well above half the supply, because the gates on vddg that feed the switch and
fire drivers read low until their rail is up (failure note "Switches and fires at power-down
release"). The wake latch keeps asleep high until the first conversion after release.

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
