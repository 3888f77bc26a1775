Level shift layout
==================

The X level shift is drawn by ``layout/lshift.tcl`` as one cell, and the macro places that same cell
twice (xlshift1 and xlshift2), so the two sides match by construction. The devices stand in one row:
ML's two 10/1 um fingers side by side, then MNL (10/2 um) and the power-down switch MXN (1/0.5 um).
Sources and drains go down by metal2 stubs to three metal3 tracks under the row (vss, out, vdd), and
the gates go up to three tracks over it (in, nbias, en_hb). Each net has one metal4 track on the left,
and the ports are labelled at the top of those tracks in the schematic's pin order. A substrate tie
runs under the whole row, so every N+ area is well within LU.b's 20 um. The cell is 17.01 um by
18.44 um (313.7 um2), with 26.4 fF of wiring in the extraction.

The shift row
-------------

The bench (``benches/lshift.sp``) loads out with mdcc's sink MS1 and copy MC1, each over its 30 kOhm
rppd, and takes nbias from a diode of MNB's size carrying MNB's 10 uA. A high-gain servo stands for the
follower, so in settles where the sink takes the follower's 10 uA with its drain at B. In the macro
(xoff's circuit at tt) drain1 sits at 2.041 V and sink1 at 1.100 V. The bench puts in at 2.042 V at
tt and gives the same shift within 0.5 mV.

The window comes from mdcc's schematic with both level shifts, at 5 uA out of and 1 uA into each X.
The lower end keeps MF1 (the follower's cascode) 50 mV inside saturation where the sink's gate is
lowest, and the upper end does the same for MP2 (the follower's PMOS source) where it is highest.
The shift itself moves with its level by body effect, so each bound is referred back to the rest
level.

=======  ==================  =====================  ===============  ===============
Corner   sink gate (V)       shift at -5/0/+1 uA    least (MF1)      most (MP2)
=======  ==================  =====================  ===============  ===============
tt       0.850 to 1.148      887 / 941 / 951 mV     510 mV           1541 mV
ss_cold  0.937 to 1.255      975 / 1033 / 1044 mV   452 mV           1115 mV
ff_hot   0.721 to 1.008      757 / 812 / 822 mV     628 mV           1972 mV
=======  ==================  =====================  ===============  ===============

The row asks for 630 to 1110 mV. ``signoff run signoff/lshift.toml -j 1`` ended SIGNOFF PASS in 14 s
with DRC clean, an LVS match, the rule script's rows at 0 and the shift below.

=======  ========
Corner   shift
=======  ========
tt       941.5 mV
ss_cold  1033.6 mV
ff_hot   811.7 mV
=======  ========

Extraction is capacitance only, so these DC figures equal the schematic's.

Switch gate contact under the Metal1 area
-----------------------------------------

Symptom
   DRC: one M1.d error (Metal1 area under 0.09 um2) at (15.83, 3.85).

Cause
   The generator puts a gate contact at both ends of the poly. On MXN, 0.5 um long, the lower one is
   a 0.46 by 0.16 um Metal1 strip (0.074 um2). The conveyor's switches are 0.65 um long, so theirs
   pass.

Fix
   The script grows that strip by 0.06 um downward, to 0.10 um2.
