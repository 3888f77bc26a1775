Conveyor layout: first routing
==============================

The conveyor is drawn by ``layout/mdcc.tcl`` in the style of the weight array. The transistor rows
stand to the right of the resistor bank, and each net has one vertical metal4 track in the gap
between the bank and the rows. Gates are taken up and sources and drains down by metal2 stubs to
horizontal metal3 tracks in the channel between two rows, and every channel track runs left to its
metal4 track. The resistor ends go to metal3 tracks above and below the bank, and the caps reach
their tracks through via stacks. The ports are labelled on metal4 at the top of their tracks.
``signoff run signoff/mdcc.toml`` now ends SIGNOFF PASS with DRC clean, an LVS match and x_track on
the extracted netlist.

.. image:: ../figures/mdcc-layout.png

The first routed versions failed as below. Each failure was mended in the script.

Resistors not extracted
-----------------------

Symptom
   LVS: no rppd in the layout against 14 in the schematic.

Cause
   Magic writes rppd without the EXTBlock layer (111/0), so the body read back from the GDS is no
   device.

Fix
   After Magic writes the GDS, the script adds EXTBlock over every resistor with KLayout's Python
   module. Each rectangle is the resistor's poly grown by 0.18 um, as the kit's own GDS output rule
   draws it.

Resistor ends left open
-----------------------

Symptom
   LVS: the port vdd lacked 8 resistor ends and vss lacked 3.

Cause
   A channel track was drawn from its metal4 track to the right only. The tracks above and below
   the bank start at the resistor ends, which lie to the left of the metal4 tracks, so most of
   them were cut short.

Fix
   Both ends of every channel track are kept, and the track is drawn over both.

Finger counts and sizes that differ from the schematic
------------------------------------------------------

Symptom
   LVS: MF1, MF2 and MKR were 30/1.5 um against 20/1 um, and MPB, MP1A, MP1B and MPN were short
   of fingers (20 or 10 um against 40 um).

Cause
   The placement drew the whole cascode row with the 15/1.5 um finger of MK1 and MK2, and the row
   of PMOS sources held 14 fingers where the six 4-finger devices need 24.

Fix
   MF1, MF2 and MKR get two 10/1 um fingers each. The source row holds 24 fingers of 10/6 um in one
   common centroid, MP2 and MP5 in two groups among the replica and bias units.

Unequal wiring capacitance on the two sides
-------------------------------------------

Symptom
   The first match gave sink1 112.6 fF and sink2 140.3 fF, sdeg1 123.1 fF and sdeg2 93.3 fF.

Cause
   With the metal4 tracks in a plain list, the nets of a pair had different neighbours (sink2 ran
   beside sdeg1, which climbs the full height of the bank). RS1 sits further from the tracks than
   RS2, so the sdeg1 track over the bank was 40 um longer.

Fix
   The side 2 nets take the mirror order of side 1 about the x1-x2 pair, both tracks of a pair in
   one channel run to the same ends, and shield tracks on the channel's tie net close every group
   of paired tracks. The extraction now gives the values below (wiring and device periphery).

   ========  ========  ========  ========
   Side 1    fF        Side 2    fF
   ========  ========  ========  ========
   x1        141.6     x2        140.7
   sink1     129.4     sink2     129.0
   sdeg1     111.9     sdeg2     111.0
   cdeg1     108.2     cdeg2     108.9
   copy1     68.4      copy2     61.9
   drain1    146.8     drain2    133.2
   z         65.4      mirror    71.3
   ========  ========  ========  ========

   The drain pair differs most, because en_hb stands beside drain1 and vdd beside drain2. The
   14 fF is under 3 % of the 0.5 pF compensation cap on each drain.

Side 1's gate lag
-----------------

MC1's gate now reaches sink1 through RG1A and RG1B, two rppd of 2 x 180 um in series, so that
side 1 reaches z with the same lag as side 2 through the Z mirror (see "mdcc: common X current
leaking into Z at high frequency"). The two stand in the resistor bank next to RZ1 and RZ2, one
on each side of the bank's centre, so their centroid is that of the Z mirror's degeneration and
the other pairs keep theirs. They are shorter than the bank's 232 um units and share its bottom
edge. Their joint (lagm1) is one metal3 track above the bank with no metal4 track of its own,
which would be a stub under Metal4's minimum area. lag1 takes a metal4 track beside en_hb and
runs in the channel over the sinks to the four fingers of MC1.

Summed over every capacitor on the net in the extracted netlist, lag1 carries 54 fF and lagm1
16 fF, which add to MC1's gate capacitance in the lag. The lengths were chosen on the schematic
and hold on the extraction: the two sides' paths to z differ by 0.4 deg at 2 MHz at tt. sink1
now carries 2.7 fF more than sink2 (132.7 against 130.0 fF on the same count), the lag1 track
beside it. ``signoff run signoff/mdcc.toml`` ends SIGNOFF PASS with DRC, LVS, x_track, the rule
script and the new row z_leak.
