Weight array layout: first draw
===============================

The array is drawn by ``layout/array.tcl`` from the kit's Magic generator for sg13_hv_nmos. Each of
the 16 devices is split into two halves of six units that share their end contacts. The half at
the x end sits in the left column in row r, the half at the input end in the right column in row
17 - r, and a metal3 track in the centre channel joins them, so every device has its centroid at
the array's centre. Dummies close both ends of every half row, two rows of dummies lie above and
below, and a P+ tie runs between every pair of rows and around the array. The first draws failed
as below. Each failure was mended in the script, and ``signoff run signoff/array.toml`` now ends
SIGNOFF PASS (KLayout DRC clean, LVS match of 192 devices, 96 shorted dummies dropped).

.. image:: ../figures/array-layout.png

The picture is made by ``make layout-png`` from the GDS that ``make layout`` writes. The x1 and x2
tracks with their shields run on the left, the input tracks on the right, the weight gates on both
sides joined by straps on top, and the crossing tracks in the centre join each device's halves.

Gate strips left open
---------------------

Symptom
   LVS: every wp and wn port lacked its 24 gates. KLayout DRC reported 32 M2.b errors at the
   outer end of every half row.

Cause
   The metal2 that carries a half row's gate strip out to its track started at the outer
   contact column, 0.15 um short of the strip over the gates.

Fix
   The stub starts at the gate centre of the outer unit, so it overlaps the strip.

Dummy gate tie too close to its neighbour
-----------------------------------------

Symptom
   DRC: 20 M1.b errors (space under 0.18 um) in the two dummy rows.

Cause
   The dummy gate was joined to its drain column by metal1 beside the gate contact. In the dummy
   rows the units stand at the 8.38 um pitch of shared contacts, which left 0.12 um to the next
   dummy's gate contact.

Fix
   The dummy gate is joined to the tie above by a short metal1 strip over its middle, and both
   ends of the dummy go down to the tie below.

Thick-oxide marker too narrow across the channel
------------------------------------------------

Symptom
   DRC: one TGO.f error (ThickGateOx narrower than 0.86 um) on the top tie where it crosses the
   centre channel.

Cause
   Magic grows the ThickGateOx marker by 0.27 um around hv diffusion and bridges only gaps under
   0.86 um. Across the channel the 0.3 um tie stands alone, and its marker is 0.84 um wide.

Fix
   Ties are drawn 0.34 um wide, which gives a 0.88 um marker.

Metal2 landing pads under the minimum area
------------------------------------------

Symptom
   DRC: three M2.d errors (area under 0.144 um2) where the vss shields beside x1 and x2 step
   down to the tie ring.

Cause
   A via1 and a via2 stacked on one spot leave a 0.3 x 0.3 um metal2 pad (0.09 um2).

Fix
   The pad is lengthened to 0.3 x 0.6 um.

Unequal wiring capacitance on x1 and x2
---------------------------------------

Symptom
   The extracted netlist gave x1 43.0 fF and x2 33.2 fF of wiring capacitance, with 14 fF from x1
   to the wn4 track alone.

Cause
   The x1 track ran beside the last gate track, and x2 was outermost with no neighbour but x1.

Fix
   x1 and x2 each run between two vss shield tracks. The extraction now gives 43.7 fF on x1 and
   44.8 fF on x2. The remaining 1 fF comes from the x2 stubs, which cross the x1 track, and is
   under 0.05 % of the 2.7 pF of gate capacitance on each X node.

Tool traps met on the way
-------------------------

- Inside a Tcl namespace, Magic's ``port`` command must be called as ``magic::port``. Called as
  ``::port`` it fails with an empty message, and the label is left without a port.
- A command bench of a kind analog configuration must name its cell and read ``$SIGNOFF_NETLIST``.
  The rule script therefore takes ``--netlist`` and fails unless the netlist holds the same cell
  with as many MOS devices as the layout has gate areas (288 in the array, dummies included).
