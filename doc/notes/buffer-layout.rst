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

============  =======================  ========================
block         outline (GDS)            area
============  =======================  ========================
half          149.98 x 208.86 um       31,325 um2
inv           123.38 x 131.70 um       16,249 um2
============  =======================  ========================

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
