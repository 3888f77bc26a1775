TIA layout: first routing
=========================

The TIA is drawn by ``layout/tia.tcl`` in the style of the conveyor. The R_F bank stands on the
left, the metal4 net tracks in the gap beside it, and the transistors in seven rows to the right:
four NMOS rows (output NMOS with the M7/M8 mirror, the M9/M10 cascodes with the class-AB control
NMOS, the input pair with its tail, the bias diodes and switches) under three PMOS rows in one
N-well (the M5/M6 cascodes with the class-AB control PMOS, the M3/M4 sources, the output PMOS
with the bias mirror). Each NMOS row has a substrate tie below it and each PMOS row a well tie.
Gates go up and sources and drains down by metal2 stubs to metal3 tracks in the channel between
two rows, and every channel track runs left to its metal4 track. The two Miller caps and C_F
stand side by side above the PMOS rows. The supplies and out have 1 um tracks on metal3 and
metal4, every other net 0.3 um. The ports are labelled on metal4 at the top of their tracks.

The matching is as follows.

===================  ==============================================================
Devices              How they are drawn
===================  ==============================================================
M1, M2               two 15/1 um fingers each, M1 M2 M2 M1, between the two halves of
                     the tail MNT
MFP, MABP            two 10/0.5 um fingers each, MFP MABP MABP MFP
MFN, MABN            two 5/0.5 um fingers each, MFN MABN MABN MFN
M3, M4               fourteen 5/1 um fingers each, (M3 M4 M4 M3) seven times
M5, M6               four fingers each, (M5 M6 M6 M5) twice
M7, M8               two fingers each, M7 M8 M8 M7
M9, M10              six fingers each, (M9 M10 M10 M9) three times
R_F                  sixteen 2 x 96 um rppd segments in one row, joined end to end
                     alternately at the bottom and the top, a dummy at each end with
                     both ends on vss
===================  ==============================================================

The MFP/MABP and MFN/MABN pairs are split into two fingers each, where the schematic has one,
so that the control pair and its replica share one centre. LVS merges the parallel fingers.

``signoff run signoff/tia.toml -j 1`` ends SIGNOFF PASS with DRC clean, an LVS match, the rule
script's rows at 0 and the transresistance row below, in 26 s of wall time. The outline is
195.0 x 181.5 um (35,398 um2). The first versions failed as below, and each failure was mended
in the script.

Metal2 stubs of d9 and b meeting
--------------------------------

Symptom
   The script stopped before writing the GDS: its own check found a d9 stub and a b stub
   overlapping in the channel over the output NMOS row.

Cause
   d9 and b are both gates of that row (M7/M8 and MON) and both sources or drains of the
   cascode row above, so both tracks sit in the channel's shared group. Where a MON gate stub
   and a cascode stub stand at the same x, the gate stub to the upper track crosses the other
   stub's path to the lower one.

Fix
   The cascode row is placed 1.5 um to the right. Shifts of 0.3, 0.9 and 1.2 um still left
   stubs meeting, and -0.3 and -0.6 um also cleared them.

Bottom gate contacts under Metal1's least area
----------------------------------------------

Symptom
   DRC: 43 of M1.d (least Metal1 area 0.09 um2), one at the bottom of every gate under 0.6 um
   long.

Cause
   The kit's generator draws a gate contact at both ends. The top one gets the via1 pad, but
   the bottom one stays 0.46 x 0.16 um (0.074 um2) on a 0.5 um gate.

Fix
   The script grows the bottom contact's Metal1 down to 0.22 um on every gate under 0.6 um.

A notch between two stubs of one net
------------------------------------

Symptom
   DRC: one M2.b (Metal2 space or notch 0.21 um), a 0.13 um gap in the channel over the
   output NMOS row.

Cause
   Two stubs of the same net stood side by side, 0.13 um apart. The overlap check skipped
   them, since they belong to one net.

Fix
   The check now fills the gap between two stubs of one net that stand closer than 0.21 um.

Phase margin lost to wiring in the signal path
----------------------------------------------

Symptom
   tia_loop at tt, run with the macro's configuration given the TIA's layout key (the estimated
   wire loads of the top level still in place), gave 55.4 deg at 100 C against 69.0 deg with
   the TIA's schematic.

Cause
   The extraction gave a 157 fF, b 86 fF, f1 98 fF and f2 122 fF of wiring, much of it from
   neighbouring tracks: f1 to f2 39 fF, b to d9 30 fF, a to b 21 fF. The first track order put
   these nets side by side. Removing every wiring capacitor of a and b from the extracted netlist
   gave 64.9 deg, and removing those of f1, f2, d5, d9, s7 and s8 gave 66.1 deg. Removing R_F's
   body capacitance, which Magic extracts beside the kit model's own, changed nothing.

Fix
   The metal4 tracks were reordered so that every signal node has a bias line or an enable on
   each side. a fell to 132 fF and f1 to f2 to 28 fF, and the same run gave 58.6 deg. In the
   macro with the whole signal path drawn, tia_pm reads 58.5, 62.8 and 52.7 deg at tt, ss_cold
   and ff_hot (run O), against 68.8, 71.1 and 65.7 deg with the TIA's schematic (run I), so the
   45 deg row holds with 7.7 deg to spare at ff_hot. The rest of the loss lies in the floorplan
   and is not mended: a and b run over six rows, from the output NMOS to the output PMOS, and f1
   and f2 stay side by side in the channels.

What LVS sees of R_F
--------------------

The planted fault ``tia_rf_short`` joins the two ends of one segment on metal2, which leaves
fifteen segments from fb to sum. We expected LVS to pass it, but it does not: netgen drops the
shorted segment, merges the other fifteen in series and compares the length, 1440 um against
the schematic's 1536 um. The fault is listed once, for the transresistance row, and LVS fails on
it as well. The row still matters for what LVS lets through, such as a bent segment, whose length
it accepts within 2 w a bend.

Transresistance row
-------------------

The rt row (``benches/tia_rt.sp``) steps a DC current of -4 to +4 uA into sum, with fb on out,
out loaded with 2 pF and the bias line sunk at its design 10 uA. It compares the slope with
sixteen kit segments in series in the same deck, whose ends follow sum and out. The figures
below are from the SIGNOFF PASS run above.

=========  ============  ===============  ==============  ====================
Corner     R_t (kOhm)    R_F drawn        Error (%)       One segment short
=========  ============  ===============  ==============  ====================
tt         199.05        199.05           -0.00038        -6.2504 %
ss_cold    217.97        217.97           -0.00040        -6.2504 %
ff_hot     181.76        181.76           -0.00044        -6.2504 %
=========  ============  ===============  ==============  ====================

The error is the loop gain alone. Moving the reference string's ends to 0 V changed it by under
0.001 % at tt, so the kit's rppd shows no voltage coefficient at these levels.
