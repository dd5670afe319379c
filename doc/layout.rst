Comparator bank layout
======================

The bank is six copies of the comparator slice stacked on top of each other. Both are drawn by one
Magic Tcl script (``layout/bank.tcl``), which places the kit's own device generators
(``sky130_fd_pr__pfet_01v8``, ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__cap_mim_m3_1``) and
paints all wiring itself. ``make layout`` writes ``build/layout/slice.gds`` and
``build/layout/bank.gds``, and ``signoff/bank.toml`` checks both with DRC and LVS and extracts the bank.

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

From left to right the slice (184 um by 51.6 um) holds:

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
     - the pfets of the ten trim-decode inverters and the pd inverter
     - their nfets
   * - p half
     - the four magnitude switches of the fine trim, the gain-stage reset, the latch pfets
     - the four sign legs in a vdd well of their own, the gain nfet (under the small pfets, clear of
       the latch pfets' well), the first-stage reset, the latch nfets
   * - input pair
     - the fingers A B B A with a dummy at each end, in three n-well islands
     - under the islands: the tail switch as two halves meeting on the axis, the fire inverter and
       the ready NOR with its driver
   * - n half
     - mirror image of the p half
     - mirror image of the p half

Tracks, stubs and connectors are of minimum width (0.14 um in metal1 and metal2, 0.3 um in
metal3), with full pads only at the vias, because wiring capacitance sets the decision delay
(failure note "Slow decisions on the extracted bank"). For the same reason the channels carry no
supply shields. A pair of comparator nets keeps an empty track between its two tracks and another
beside them, which keeps their coupling to each other and to the next pair low.

Matching
--------

The input pair is four separate fingers (W 2 um, L 0.3 um). The A fingers (inp, body wellp) sit in
the two outer islands, which are joined in metal to wellp, and the B fingers (inn, body welln) share
the middle island. The dummies carry wellp on every terminal, so LVS drops them. The tail switch
(W 4 um) is drawn as two 2 um devices under the middle island, mirrored about the axis with their
drains next to it, and its connector reaches the tail track at the centroid of the four fingers.
LVS merges the two halves. Their vdd well ends below the islands' wells, which one wider device
would reach.

Everything that belongs to one side of the comparator (gain stage, latch and fine-trim legs) is the
mirror image of its partner about the axis. The wiring keeps that symmetry, since a few percent
more load on one gain node or first-stage output, or a clock wire beside only one of them, is worth
millivolts at the input (failure note "Wrong decisions on the first extracted bank"):

- A pair whose two nets stay on their own sides (latch stacks, fine-trim nodes, and the first-stage
  outputs below the band) shares one track.
- A pair whose nets overlap (first-stage outputs and the inputs above the band, latch and
  gain-stage outputs below it) gets two tracks, and the two nets swap tracks at the axis.
  One jumps over in metal3 and the other jogs in metal2. Each net then lies beside the same
  neighbours for the same length.
- The gain-stage and latch outputs cross the axis only below the band. Above it their tracks stay
  on their own sides, so the two nets of each pair share one track. The one gate that each of them
  drives above the band on the far side (stack pfet and latch pfet of the other half) gets a
  connector of its own, 0.45 um toward the axis from its stub, which lands on the next track up.
- The first-stage outputs and the inputs are not mirror images (the A fingers are outside, the B
  fingers inside), so each of these pairs runs over one common span above the band. Below the
  band firstn's track runs on 2 um (``first_balance``), which brings its wiring to 8.8 fF against
  firstp's 9.2 fF. Without it, an earlier drawing read wrong decisions at ff_hot and 125 C, and
  with a full balance (4 um) the extra load cost too much delay at ss_cold.
- The pairs' connectors cross the band at mirrored places, those of the first-stage outputs at the
  outer ends of the islands, those of the gain-stage outputs beside their gain nfets and those of
  the latch outputs beside their latch pfets.

The fine-trim legs stay multiplied devices in the schematic (m = 1, 2, 4 and 8). Each is drawn as
one device with that many fingers on shared diffusion. Magic extracts every finger as a device of
its own, and LVS merges them back. The source and drain of the magnitude switches are swapped in
the drawing so that the gain-stage output takes the inner contacts (four of the nine on the
eight-finger switch), and the sign legs give their inner contacts to the fine-trim node in the
same way. For fingers at L = 0.15 um the generator puts a gate contact on alternate ends of the
fingers. We join the fingers with our own poly bar on the channel side, as on every other device,
and leave the generator's contacts in place.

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

Extracted figures
-----------------

The extraction is capacitance only. The extracted bank has 906 devices against 642 instances in the
schematic, because Magic extracts every finger of a fine-trim leg and each half of the tail switch
as a device of its own, and 5,207 wiring capacitors (6,231 fF in all, 1,041 fF in one slice). In
slice 1 the dynamic nets carry this much wiring:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
   * - tail
     - 8.3 fF
   * - firstp, firstn
     - 9.2 fF, 8.8 fF
   * - gainp, gainn
     - 20.9 fF, 20.8 fF
   * - stackp, stackn
     - 4.6 fF each
   * - outp, outn
     - 18.4 fF each
   * - fire, fireb
     - 11.5 fF, 9.7 fF
   * - rdyb, rdy
     - 10.7 fF, 4.8 fF

The decision delay of the slowest comparator on the extraction comes from ``signoff run
signoff/bank.toml`` (delay bench, 8 mV differential input, worst of trim code zero and coarse +15
and -15, two runs at a time):

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 125 C
     - Limit
   * - tt
     - 1.14 ns
     - 0.94 ns
     - 2.5 ns
   * - ss_cold
     - 2.52 ns
     - 1.50 ns
     - 2.5 ns
   * - ff_hot
     - 0.71 ns
     - 0.62 ns
     - 2.5 ns

At ss_cold and -40 C the limit is missed, by 0.02 ns at coarse -15, and the row is open (2.40 ns at
code zero, 2.42 ns at coarse +15). The six comparators take longer one after another. We take the
rise to come from the shared top plates, which every comparator that fires kicks through its input
pair and the wiring beside its inputs (failure note "Slow decisions on the extracted bank"). The
sixth decides after the bench samples its outputs, so the bench's count of wrong decisions reads 1
there for each trim state. On the schematic the same bench gives 1.06 ns.
