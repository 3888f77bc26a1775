Input buffers layout: first draw
================================

half and inv are drawn by ``layout/half.tcl`` and ``layout/inv.tcl`` on the conveyor's plan. The
resistor bank stands on the left, one vertical metal4 track a net runs beside it, and the
transistor rows stand to the right with a channel of metal3 tracks between every two rows. Gates
go up and sources and drains go down to their channel on metal2 stubs, resistor ends go to
tracks above and below the bank, and the three MIM capacitors sit in a row over the transistors,
each bottom plate taken down to the channel under it and each top plate up to a track of its own.
The ports are labelled on metal4 at the top edge in the schematic's pin order. The two scripts
share their procedures and differ only in the terminal table, the nets, the bank and the caps.

The rows, bottom to top:

============  ===========================================================================
row           contents
============  ===========================================================================
NMOS          MS (two fingers), MN1, the mirror XM3/XM4 side by side, MN2, XM6 (four fingers), over a substrate tie
pair, lower   XM1/XM2, 16 fingers of 10/2 um, M1 M2 M2 M1 repeated
pair, upper   the same order with M1 and M2 exchanged, so both devices have the pair's centre as centroid in x and y
source        XMT (twelve 2/2 um fingers) with the five fingers of XMB in its middle
load          XML (ten fingers) and MP1
============  ===========================================================================

The four PMOS rows share one N-well with a well tie under every row and over the last. In half
the bank holds RI and RF in one row, RF in the 3rd, 6th, 7th and 10th of twelve places, so that
both resistors have the row's centre as centroid and the -1/2 ratio holds under a linear gradient.
In inv RA takes the 2nd and 5th of six places among RB, for the tap's 2:1. A dummy closes each end
of both banks (both ends on vss), and RZ stands outside the dummies. The chain segments alternate
their ends, so every joint inside a chain is one short metal3 track above or below the bank.

============  =======================  ========================  ========================
block         first draw (GDS)         area                      as committed
============  =======================  ========================  ========================
half          149.98 x 208.86 um       31,325 um2                155.98 x 212.46 um, 33,140 um2
inv           123.38 x 131.70 um       16,249 um2                129.38 x 154.50 um, 19,989 um2
============  =======================  ========================  ========================

The blocks grew with the spacing of o1 and o1m (the section on the coupling of the first stage's
outputs below).

half's height is the bank's (RI and RF segments of 192 um), and the rows and caps fill only the
lower 116 um beside it. inv's bank is 97 um tall, shorter than its rows and caps, so the tracks
over the bank are placed over the caps, and the top ends of the bank reach them on longer metal2
stubs.

Both blocks passed LVS at the first draw (27 devices in half, 28 in inv, after the fingers are
merged). The DRC failures below were mended in the scripts.

Gate contacts under the metal1 area
-----------------------------------

Symptom
   KLayout DRC on half: nine M1.d errors (metal1 area under 0.09 um2) at the bottom of every
   short-gate device, MS, MN1, MN2, the four XM6 fingers and MP1.

Cause
   The kit's generator draws a gate contact at both ends of the gate. With L = 0.45 or 0.5 um its
   metal1 is 0.41 or 0.46 by 0.16 um, 0.066 to 0.074 um2. The top one carries the via of the gate
   stub and passes, and the bottom one stands alone. The conveyor's shortest gates (0.65 um) give
   enough area, so its script never met this.

Fix
   Every device with L under 1 um gets metal1 over its bottom gate contact, lengthened 0.1 um
   away from the device (0.26 um tall).

Gate stubs meeting contact stubs in a channel
---------------------------------------------

Symptom
   KLayout DRC on half: one M2.b error (metal2 space under 0.21 um) and two V2.b errors (via2 space
   under 0.22 um), one in the channel over the NMOS row and one under the load row.

Cause
   A net that is a gate of the row below and a source or drain of the row above takes the middle
   group of the channel, where stubs from both rows end. XM4's gate stub (o1m) came 0.25 um from
   the drain column of an XM1 finger (o1m), and a gate of the tail source (ib) 0.31 um from MP1's
   column (ib). The rows have different finger pitches, so such a meeting depends on the sizes.

Fix
   Each row is shifted right by the least multiple of 0.1 um that keeps all of its contact columns
   0.6 um from the gate stubs of the row below, starting from the shift of the row below so that
   the two pair rows stay aligned. The shifts came out at 0.4 um for both pair rows and the source
   row and 2.2 um for the load row, in both blocks.

Gain rows
---------

Each block's own row is the gain from the in pin (after the system's 1 kOhm) to out over
vb +- 0.5 V, a least-squares slope over eleven DC levels, against -1/2 for half and 1/2 for inv,
with fb joined to out, 10 uA out of ib as the bias block's line takes it, and out on channel 1 of
the schematic array (the swapped pair for half, the direct pair for inv) with both gates at 3.0 V
and X held at 0.8 V. inn of inv comes from a source at vb - x/2. The testbenches stop with an
error when vdd draws less than half or more than twice the 54 uA of the design, or when out is
more than 50 mV from vb with the input at vb. The switch MS lies in series with RF in half and
with RB in inv, and 200 Ohm on 100 kOhm would give +0.2 % in half and +0.13 % in inv, close to
what the rows read. The figures of the last
``signoff run signoff/half.toml -j 1`` and ``signoff run signoff/inv.toml -j 1`` (both
SIGNOFF PASS, about 21 s each) are:

==========================  ===========  ========  ========  ========
row                         limit        tt        ss_cold   ff_hot
==========================  ===========  ========  ========  ========
half gain, error on -1/2    +- 1 %       0.162 %   0.168 %   0.148 %
inv tap_gain, error on 1/2  +- 1 %       0.126 %   0.129 %   0.134 %
==========================  ===========  ========  ========  ========

The rule script's rows lub and metal_wide gave 0 and 0 on both blocks.

The schematic of half gives the same gain at tt (-0.50081), so the drawing moves it by less than
the last digit.

To see what the row catches, we drew copies of each block in a work folder with one segment at
half its length and ran the same testbench on each extraction (``signoff sim``, three corners).

============================  ========  ========  ========
segment at half length        tt        ss_cold   ff_hot
============================  ========  ========  ========
half, one RF segment (RF1)    -12.3 %   -12.3 %   -12.3 %
half, one RI segment (RI3)    +6.8 %    +6.8 %    +6.8 %
inv, one RB segment (RB1)     -8.9 %    -8.9 %    -8.9 %
inv, one RA segment (RA0)     +18.2 %   +18.2 %   +18.2 %
============================  ========  ========  ========

Note that LVS failed the copy with the short RF segment as well, because it compares the merged
length of a series chain (RF 672 um drawn against 768 um). The gain row is then a second check on
the resistors, one that reads the ratio the block depends on.

Coupling of the first stage's outputs
-------------------------------------

Symptom
   With half and inv extracted in the macro, the buffer loop lost about 10 deg. buf_loop breaks
   each buffer of channel 1 at its fb port, with all weights full and the inputs at -0.5 V (case
   low) and +0.5 V (case high), at 0 and 100 C. The worst case is half in case low at 0 C:

   ===============================  ========  ========
   half and inv in the macro        tt        ff_hot
   ===============================  ========  ========
   schematics                       58.0 deg  56.0 deg
   first draw, extracted            47.6 deg  45.7 deg
   ===============================  ========  ========

   At ff_hot that left 0.7 deg above the 45 deg limit. Both rows come from
   ``signoff sim signoff/camdcc.toml buf_loop --samples 0`` at each corner, the first with half
   and inv as schematics and the second with their layout keys. The tt run of the first draw
   still had tia as a schematic, and every later run has it drawn.

Cause
   In the first draw the metal4 tracks stood in the order
   ``vss in neg negs fb cz o1 o1m tail vb out ib en_h en_hb vdd``, 0.6 um apart, and the channel
   tracks followed the same order. o1 and o1m therefore ran beside each other in three channels
   and on metal4, o1m beside tail in both pair channels, and o1 beside vb and, over its full
   190 um of metal4 up to RZ's top end, beside cz. half's extraction gave o1-o1m 34 fF,
   o1m-tail 35 fF, o1-vb 22 fF and cz-o1 18 fF. In inv, o1 also had 14.5 fF to fb, which is M1's
   gate there. The tt case simulated again with the extracted netlist edited put the loss on
   these two nodes and not on the junctions:

   =================================================  ========
   netlist of half and inv                            tt, 0 C
   =================================================  ========
   extracted                                          47.6 deg
   couplings between signal nets removed              56.5 deg
   only couplings touching o1 or o1m removed          55.2 deg
   pair's drain and source junctions halved           48.7 deg
   =================================================  ========

Fix
   We first turned RZ round (see below) and put a shield on the tie net beside o1 and o1m at the
   plain 0.6 um pitch, on metal4 (vdd:1 and vdd:2 beside vdd) and in every channel. The
   couplings of o1 to signal nets fell from 98 to 18 fF, but its capacitance to the rails rose
   from 29 to 97 fF, and the margin moved only to 49.3 deg at tt and 47.3 deg at ff_hot
   (``--out build/work_buf/tt`` and ``--out build/work_buf/ff_hot``). When the capacitance of
   o1 and o1m to the rails was deleted from that tt run's netlist and half's loop was simulated
   again, it read 55.2 deg. Wire capacitance to a rail costs this loop about as much as
   coupling, because both load the first stage.

   The scripts now keep two empty slots (1.5 um of space) on each side of every o1 and o1m track,
   on metal4 and in the channels, with the shield or the rail beyond them. No net of the feedback
   path runs beside either of them. RZ has its o1 end at the bottom of the bank, so o1's metal4
   track stops at the pair rows (about 65 um instead of 190 um), and its short track below the
   bank is shielded in the same way. One slot of space gave more total capacitance (67 and
   61 fF), and so did five slots (66 and 58 fF), because the taller channels lengthen every
   stub.

   ===================================  ===================  ===================
   half, capacitance from the netlist   first draw           now
   ===================================  ===================  ===================
   o1: rails, signal nets, total        29, 98, 127 fF       42, 19, 62 fF
   o1m: rails, signal nets, total       23, 80, 103 fF       40, 17, 57 fF
   ===================================  ===================  ===================

   inv gives the same figures to within 0.1 fF, and its fb-o1 coupling is 0.05 fF.
   ``signoff run signoff/half.toml -j 1`` and ``signoff run signoff/inv.toml -j 1`` end
   SIGNOFF PASS as before (about 21 s each), with the same gain rows and 0 on lub and metal_wide.
   The outlines grew to 155.98 x 212.46 um (33,140 um2) for half and 129.38 x 154.50 um
   (19,989 um2) for inv. inv grew more because its height is set by its rows.

   buf_loop with this draw (``--out build/work_buf/tt2`` and ``--out build/work_buf/ff_hot2``):

   ==========================  ========  ========
   half, case low              tt        ff_hot
   ==========================  ========  ========
   0 C                         52.0 deg  50.1 deg
   100 C                       55.6 deg  53.6 deg
   ==========================  ========  ========

   inv stays above 73 deg in both cases, and half in case high above 65 deg.

What is left
   The margin is still about 6 deg below the schematics. Most of the 62 fF on o1 is not in the
   tracks. We lengthened single pieces in a work copy of the script and extracted it. Metal3
   track costs 0.075 fF/um and a metal2 stub 0.078 fF/um. o1 has about 220 um of stubs (17 fF)
   and 220 um of channel track plus 65 um of metal4 (about 21 fF). The rest is in the pair
   fingers and the other devices on o1: their own metal1, the drain column beside the gate
   (o1-vb 6.2 fF, and neg-o1m 6.4 fF in half or fb-o1m 6.3 fF in inv) and the source columns
   and stubs of tail (9.7 fF). With every capacitance on o1 and o1m deleted from the netlist
   of the shielded draw, half's loop read 56.5 deg at tt. Wiring can therefore win back at most
   4.5 deg, and only part of that, because about a third of the 62 fF sits in the devices. The
   rest of the way to the schematic's 58 deg must come from the circuit.

Compensation sized on the drawn block
-------------------------------------

Symptom
   With the shielded draw, half's loop still read 52.0 deg at tt and 50.1 deg at ff_hot, about
   6 deg under the schematics, and wiring can win back at most part of the 4.5 deg left.

Cause
   The schematic's CC (20 x 20 um) and RZ (2 x 80 um) were sized for o1 and o1m with device
   capacitance alone. The drawn block adds about 60 fF of wiring and device metal to each, which
   lowers the second stage's pole and the mirror's pole against a crossover near 12 MHz.

Fix
   CC goes to 22 x 22 um and RZ to 2 x 100 um in half. On the first draw's extracted netlist,
   edited by size alone, half's loop read 53.7 deg at tt with the larger CC and 58.5 deg with both
   (crossover 10.9 MHz against 11.6 MHz), while RZ at 2 x 60 um gave 42.7 deg. The schematic and
   layout/half.tcl carry both sizes, and the block's outline does not change. inv keeps its
   compensation, because its loop already has more than 73 deg.

   ``signoff run signoff/half.toml -j 1`` ends SIGNOFF PASS with the same gain row. buf_loop in
   the macro with every leaf of the signal path drawn (``signoff sim signoff/camdcc.toml buf_loop
   --samples 0`` at each corner, worst of 0 and 100 C and of both cases):

   ========  =========  =========
   corner    margin     crossover
   ========  =========  =========
   tt        63.4 deg   11.2 MHz
   ss_cold   65.2 deg   9.7 MHz
   ff_hot    61.2 deg   12.9 MHz
   ========  =========  =========

   thd at 100 kHz and at 1 MHz did not move by more than 0.1 dB at any corner (``signoff sim
   signoff/camdcc.toml thd --samples 0``: -52.97 and -45.68 dB at tt, -50.34 and -45.75 dB at
   ss_cold, -57.74 and -46.55 dB at ff_hot).
