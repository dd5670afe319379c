Comparator bank layout
======================

The bank is six copies of the comparator slice stacked on top of each other. Both are drawn by one
Magic Tcl script (``layout/bank.tcl``), which places the kit's own device generators
(``sky130_fd_pr__pfet_01v8``, ``sky130_fd_pr__nfet_01v8``, ``sky130_fd_pr__nfet_01v8_lvt`` and
``sky130_fd_pr__cap_mim_m3_1``) and
paints all wiring itself. ``make layout`` writes ``build/layout/slice.gds`` and
``build/layout/bank.gds``, and with them the bank's own extraction for simulation,
``build/pex/bank.spice`` (see "Extraction for simulation" below). ``signoff/bank.toml`` checks both
cells with DRC and LVS and simulates the bank on that extraction.

.. image:: plots/bank_layout.png

Floorplan of a slice
--------------------

Every device sits in one band 8.2 um high. A pfet either hangs from the band's top edge, with its
terminals going up, or stands on the bottom edge with its terminals going down; nfets always stand
on the bottom edge. Each terminal is a straight metal1 stub from its contact to a horizontal metal2
track, in the channel above the band for upward terminals and in the one below for downward ones.
Since the two kinds of stub leave the band in opposite directions, a hanging device and a standing
one can share an x range without their stubs ever meeting. A net with terminals on both sides has a
track in each channel, joined by one metal3 connector across the band. The gate of every device is
contacted beside its source, through a short poly bar on the channel side, so that the gate stub
runs parallel to the source and drain stubs.

From left to right the slice (272.7 um by 55.2 um) holds:

.. list-table::
   :header-rows: 1

   * - Section
     - Top of the band
     - Bottom of the band
   * - tap select
     - the 30 select pfets, the pd isolation pfet, the two well switches and the four well ties,
       under the two well capacitors
     -
   * - trim decode
     - the pfets of the six trim-decode inverters and the pd inverter, then those of the fine
       decode (a NAND2 and two inverters for each weight and side)
     - their nfets, the pull-downs of the level inverters with one 0.84 um finger for each shunt
       finger that their level holds
   * - p half
     - the gain-stage reset, the latch pfets
     - the eight fine shunts of gainp, the low-Vt gain nfet (under the reset pfet and the taps,
       clear of the latch pfets' well), the latch nfets
   * - input pair
     - the fingers A B B A with a dummy at each end, in three n-well islands, and outside them the
       two kick cancellers of each input, in the vdd wells of the halves
     - under the islands: the tail switch as two halves meeting on the axis, the fire inverter, the
       two first-stage resets and the ready NOR with its driver
   * - n half
     - mirror image of the p half
     - mirror image of the p half

Tracks, stubs and connectors are of minimum width (0.14 um in metal1 and metal2, 0.3 um in
metal3), with full pads only at the vias, because wiring capacitance sets the decision delay
(failure note "Slow decisions on the extracted bank"). For the same reason the channels carry no
supply shields. A pair of comparator nets keeps an empty track between its two tracks and another
beside them, which keeps their coupling to each other and to the next pair low.

The comparator's nets take their tracks from the band outward in the order of what their wiring
costs in decision delay (attempt record "Decision delay on the extracted bank, attempt 4"). A
femtofarad of wiring on the first-stage outputs costs about 23 ps, on fireb or rdyb about 17 ps and
on the latch outputs 11 ps, but on the gain-stage outputs only 2 ps, because the 5 um gain nfets
drive them hard:

.. list-table::
   :header-rows: 1

   * - Channel
     - Tracks from the band out
   * - above the band
     - vdd, tail (and fireb beyond its ends), fire, first-stage outputs, latch outputs, gain-stage outputs, inputs, then the
       latch stacks and the trim and fine-decode nets
   * - below the band
     - vss, tail, rdyb, first-stage outputs, fireb, one empty track, latch outputs, gain-stage
       outputs, fire

Matching
--------

The input pair is four separate fingers (W 2 um, L 0.3 um). The A fingers (inp, body wellp) sit in
the two outer islands, which are joined in metal to wellp, and the B fingers (inn, body welln) share
the middle island. The dummies carry wellp on every terminal, so LVS drops them. The tail switch
(W 4 um) is drawn as two 2 um devices under the middle island, mirrored about the axis with their
drains next to it, and its connector reaches the tail track at the centroid of the four fingers.
LVS merges the two halves. Their vdd well ends below the islands' wells, which one wider device
would reach. Magic extracts each half as a device of its own, and the bank's extraction for
simulation makes them one device with m = 2.

Each input also drives a kick canceller of two more fingers of the same size (W 2 um, L 0.3 um),
whose source and drain are fireb and whose body is vdd. The two of inp stand left of the left A
island and the two of inn right of the right one, mirrored about the axis, in the vdd wells at the
inner ends of the two halves, which carry their taps. Above the band fireb reaches them on two
short pieces of the tail's track, beyond the ends of the tail's own span, and each pair takes
fireb from the lower channel through a connector of its own at its centre, so the two inputs see
the same wiring of fireb (0.73 fF of coupling each in slice 1). The schematic writes each canceller
as one device with m = 2, which LVS and the bank's extraction for simulation merge the two fingers
into.

Everything that belongs to one side of the comparator (gain stage, latch and fine shunts) is the
mirror image of its partner about the axis. The wiring keeps that symmetry, since a few percent
more load on one gain node or first-stage output, or a clock wire beside only one of them, is worth
millivolts at the input (failure note "Wrong decisions on the first extracted bank"):

- A pair whose two nets stay on their own sides (latch stacks and the first-stage outputs below the
  band) shares one track.
- A pair whose nets overlap (first-stage outputs and the inputs above the band, latch and
  gain-stage outputs below it) gets two tracks, and the two nets swap tracks at the axis.
  One jumps over in metal3 and the other jogs in metal2. Each net then lies beside the same
  neighbours for the same length.
- The gain-stage and latch outputs cross the axis only below the band. Above it their tracks stay
  on their own sides, so the two nets of each pair share one track. The one gate that each of them
  drives above the band on the far side (stack pfet and latch pfet of the other half) gets a
  connector of its own, which lands on the next track up. It stands as near its stub as it can
  while keeping 2 um from every other connector, the latch outputs' first. Two connectors side by
  side across the band couple much more than the few microns of track between them: at 0.9 um from
  outp's own connector, outn's far connector once gave about 1.5 fF of coupling between the two.
- The first-stage outputs and the inputs are not mirror images (the A fingers are outside, the B
  fingers inside), so above the band each net of these pairs covers its own span and the mirror
  image of its partner's. Below the band firstn's track runs on 3 um (``first_balance``), which
  brings its wiring to 8.23 fF against firstp's 8.48 fF. Without a balance, an earlier drawing
  read wrong decisions at ff_hot and 125 C.
- The pairs' connectors cross the band at mirrored places, those of the first-stage outputs at the
  outer ends of the islands, those of the gain-stage outputs beside their gain nfets and those of
  the latch outputs beside their latch pfets. The script places them from those devices, so they
  follow when a section of the slice moves.

Fine trim
---------

The fine trim is a set of MOS capacitors on the gain-stage outputs. Each shunt is a low-Vt nfet
(W 0.84 um, L 0.15 um a finger) whose gate is the gain node and whose source and drain both take
one decoded level. A low level inverts its channel and puts its gate capacitance on the gain node, a
high level leaves it off. Each weight w (1, 2, 4 and 8 fingers) has four shunts, a keep shunt and an
add shunt on each gain node:

.. list-table::
   :header-rows: 1

   * - Shunt
     - Level on source and drain
     - On when
   * - keep, gainp
     - moven (fine bit and sign 0)
     - the weight does not move to gainn
   * - add, gainp
     - drivep (fine bit and sign 1, inverted twice)
     - the weight moves to gainp
   * - keep, gainn
     - movep
     - the weight does not move to gainp
   * - add, gainn
     - driven
     - the weight moves to gainn

At magnitude 0 both keep shunts are on, so each gain node carries w fingers. A set magnitude bit
moves the weight: with sign 1 (negative codes) gainp carries 2w and gainn none, which lowers the
trip point, and with sign 0 the other way round. The two nodes always hold 2w fingers between them,
so the common-mode load does not change with the code, and the differential step comes from the
channels alone, since the wiring of each gain node is the same whatever the code. The fine decode
(one NAND2 and two inverters for each weight and side, every pfet at L = 0.2 um) sits beside the
trim-decode inverters, and its levels are static between code changes.

A level is static only if its driver holds it while the gain node falls. The inverted channel of
an on shunt empties into its level as the gain node drops, and a weak pull-down lets the level
follow, which takes part of the weight away. The loss grows with the number of fingers on one
driver, so with one minimum pull-down for every level the weights 4 and 8 lost about an eighth and
a quarter of their share (failure note "Fine trim weights lost to weak level drivers"). Every level
that holds shunts on is therefore the output of an inverter whose pull-down has one 0.84 um finger
for each shunt finger, and the add shunts take a second inverter after movep or moven rather than
the NAND2's series pull-down. The levels carry 23 fF to 52 fF of wiring in slice 1, which holds
them further.

The level tracks run beside the well nets, and in slice 1 welln couples 7.4 fF to driven1 and
6.1 fF to drivep1, so a fine-code change kicks the well that the coarse code leaves at vdd (failure
note "Fine codes that repeated the code before them"). The trim bench's figures on this drawing
are in the attempt records "Fine trim range and monotonicity". The standby bench at ff_hot on this drawing
(commit f2e0b4b, ``signoff sim signoff/caitrimsar.toml standby --corner ff_hot --at pattern=P``)
reads 4.31 uA with every trim bit set and 4.25 uA with alternating bits, against 4.15 uA and
4.11 uA on the drawing of 0.42 um shunts and standard-Vt gain nfets.

The shunts of one gain node stand below the band in their half, keep and add side by side from
weight 8 inward, and the n half mirrors the p half, keep shunt against keep shunt. Each shunt is
one device with w fingers on shared diffusion, and the schematic writes it with m = w. Magic
extracts every finger as a device of its own, LVS merges them back, and so does the bank's
extraction for simulation. For fingers at L = 0.15 um the generator puts a gate contact on
alternate ends of the fingers. We join the fingers with our own poly bar on the channel side, as on
every other device, and leave the generator's contacts in place.

Wells, taps and capacitors
--------------------------

Each run of pfets on one well net has one n-well, sized device by device, with a tap at least every
15 um. The n-well reaches 0.5 um past the band's edge into the channel and, under a multi-finger
device, 0.15 um deeper into the band, so that it covers the generator's own n-well around the gate
contacts and leaves no notch. Every nfet run has substrate taps, so a lone slice passes Magic's
full DRC. The two 12 x 12 um MIM well capacitors sit over the tap-select tree. Their bottom plates go to vdd at the plate's edge,
and their top plates leave on metal4 and drop to metal3 1.7 um clear of the MIM layer.

Bank
----

The slices are stacked with no gap. The nets that all six share (vdd, vss, pd and tap1 to tap15)
run on vertical metal3 buses at the left edge, and every slice taps them in each channel where the
net has a track. The bank's ports are labelled on metal in its top cell, with the names of the bank
schematic:

.. list-table::
   :header-rows: 1

   * - Ports
     - Label
   * - vdd, vss, pd, tap1 to tap15
     - on the metal3 bus
   * - inpK, innK, fireK, outpK, outnK, rdyK, trim(10K-10) to trim(10K-1) for slice K
     - on the left end of the net's metal2 track in slice K

Sizes that may change
---------------------

Every device size is a variable or an argument at the top of the script, and the placement, the
wells and the tracks follow it. For example, the trim-decode and pd inverters take ``decode_l``
(0.15 um now), and a length of up to 0.5 um only widens their slots.

Extraction for simulation
-------------------------

The bank is simulated on an extraction of our own, which ``make layout`` (and so ``make all``)
writes to ``build/pex/bank.spice``. ``signoff/bank.toml`` names it as the bank's ``extracted``
netlist, and signoff checks that it matches the schematic and holds at least half of Magic's
capacitance (it holds all of it). It is built in three steps:

- ``layout/bank.tcl`` writes, beside the GDS, one point on each inner net of every slice
  (``build/layout/bank_nets.txt``): the first contact of the net, named as in the bank schematic
  (``x3_gainp`` is gainp of slice 3).
- ``layout/extract.tcl`` reads the bank's GDS into Magic, flattens it with the bank's own labels
  only, labels the inner nets at those points and extracts capacitance only, with the settings
  that signoff uses for its own extraction (no threshold, every coupling kept).
- ``layout/bank_pex.py`` writes the netlist with the schematic's port order. Parallel copies of a
  device (same nets, width and length) become one device with ``mult`` and ``m``, as the schematic
  writes its multiplied legs, wherever the schematic has a single device on those nets. Where it
  has several, as for the two A and the two B fingers of the input pair, every copy stays a device
  of its own, so that each keeps its own mismatch draw (design review, L3). The dummies, whose four
  terminals are one net, are left out, as LVS leaves them out. A net left without a schematic name
  stops the build.

The result has the schematic's 972 devices (162 a slice), and all of the wiring capacitance of
Magic's own extraction (7,243 capacitors, 8,758 fF). The figures below come
from an earlier drawing, which had 636 devices and 5,225 capacitors (6,441 fF). On the drawing before the kick
cancellers (624 devices, 6,345 fF of wiring), one delay run at ss_cold and -40 C,
three at a time on the shared machine, took these CPU times (``signoff sim CONFIG delay --corner
ss_cold --at temp=-40``, user and system time of the whole command):

.. list-table::
   :header-rows: 1

   * - Netlist of the bank
     - CPU minutes
     - Slowest decision
   * - schematic (``--schematic``)
     - 4.0
     - 1.06 ns
   * - our extraction
     - 5.0
     - 2.19 ns
   * - Magic's extraction
     - 7.5
     - 2.19 ns

The two extractions agree within 0.03 ns at every trim state of that run (code zero 2.19 ns on
both, coarse +15 2.14 ns on ours and 2.12 ns on Magic's, coarse -15 2.19 ns and 2.17 ns). The
merged legs carry the mean source and drain areas of their fingers, so they do not match Magic's
fingers exactly.

Extracted figures
-----------------

In slice 1 the dynamic nets carry this much wiring (``build/pex/bank.spice``):

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
   * - tail
     - 8.0 fF
   * - firstp, firstn
     - 8.72 fF, 8.48 fF
   * - gainp, gainn
     - 37.2 fF, 36.9 fF
   * - stackp, stackn
     - 4.5 fF each
   * - outp, outn
     - 17.5 fF, 17.4 fF (4.1 fF of it between the two)
   * - fire, fireb
     - 15.7 fF, 16.3 fF
   * - rdyb, rdy
     - 6.8 fF, 5.4 fF
   * - inp, inn
     - 7.7 fF, 7.3 fF (0.73 fF of each to fireb)

The decision delay of the slowest comparator on the extraction comes from ``signoff run
signoff/bank.toml`` (delay bench, 8 mV differential input, worst of trim code zero and coarse +15
and -15, two runs at a time, 28.6 CPU minutes for the whole run), and the row is met at every
corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 125 C
     - Limit
   * - tt
     - 1.10 ns
     - 0.98 ns
     - 2.5 ns
   * - ss_cold
     - 2.01 ns
     - 1.51 ns
     - 2.5 ns
   * - ff_hot
     - 0.72 ns
     - 0.67 ns
     - 2.5 ns

The table comes from the drawing before the balanced fine shunts. With them, each gain node
carries 8 fF more wiring and 15 fingers of shunt, and the slowest decision at ss_cold and -40 C
read 2.06 ns. The step that a slow decision waits on longest was then made faster, device by
device, under the islands and in the halves:

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - Now
     - What it speeds up
   * - fire inverter nfet
     - 0.84 um
     - 2.52 um
     - fireb falling, which opens the tail
   * - ready NOR nfets
     - 0.42 um
     - 0.84 um
     - rdyb falling once a latch output rises
   * - ready NOR pfets
     - 0.84 um
     - 1.68 um
     - rdyb recovering in the reset against the wider pull-downs
   * - ready driver pfet
     - 1.68 um
     - 3.36 um
     - rdy rising
   * - gain nfets
     - standard Vt
     - low Vt, 5 um as before
     - the gain stage conducting earlier on the rising first-stage output

The input pair, tail and latch are unchanged, so the input-referred mismatch of the pair is as
before. The delay bench on the extraction at ss_cold (``signoff sim signoff/bank.toml delay
--corner ss_cold --at temp=T``, worst of trim code zero and coarse +15 and -15, no wrong decision
in any run) reads:

.. list-table::
   :header-rows: 1

   * - Commit
     - Drawing
     - -40 C
     - 125 C
   * - 24c63b8
     - balanced shunts of 0.42 um, devices as before
     - 2.058 ns
     - 1.540 ns
   * - 619309b
     - faster devices, shunts of 0.84 um
     - 1.705 ns
     - 1.204 ns
   * - f2e0b4b
     - and the level drivers of the fine trim
     - 1.701 ns
     - 1.208 ns

The other corners have not been rerun on this drawing.

With the kick cancellers the six comparators take the same time (2.00 ns to 2.01 ns in the first
conversion at ss_cold, -40 C and code zero), where the drawing before them read 1.85 ns for the
first and 2.19 ns for the sixth, whose input pair met the plates 47 mV higher. The cancellers'
load on fireb costs the first comparator about 0.16 ns, and the later ones gain more than that
back. At code zero the sixth fires at 17.1 ns and is ready at 19.1 ns. No trim state at any corner
reads a wrong decision.
