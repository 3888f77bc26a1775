Clamp: the precharge island floats
==================================

Symptom
-------

At the ls_cold crossing (sf, 3.6 V, 0 C) the bw bench found no operating point. Dynamic and true
gmin stepping, source stepping and the transient operating point all failed, and so did the three
attempts recorded in the crossings record (nodesets on every TIA node, more gmin and source steps, a
supply ramp), although every bench that starts from a power-on transient worked there.

Cause
-----

The precharge divider of cell clamp is an island: MST (PMOS, from vdd) feeds pt, RPT and RPB lead
through the tap to pb, MSB (NMOS) takes pb to vss, and the tap switch (MTN, MTP) joins the tap to
vmid. With the clamp released, and in power-down, all four switches are off, so pt, tap and pb are
held only by the leakage of off devices, femtoamps at 0 C. In a DC solution such a node is set by
nothing but gmin, and the Newton iteration over the whole macro did not converge there.

Fix
---

MTI, an NMOS of 1/0.5 um driven by holdlb, ties pb to vss whenever MSB is off, so the island sits at
vss through RPT and RPB. holdlb is the late copy of the hold signal: it rises only after the tap
switch has opened, so vmid never sees the tie, and it falls as MST turns on at the next wake-up,
when MSB is already on and the tie only shares its current. No current flows through the tie in
power-down or while running, because MST is off then.

Results
-------

``signoff sim records/camdcc_records.toml bw --corner ls_cold --at temp=0 --samples 0`` now finds
its operating point by dynamic gmin stepping and gives 2.92 MHz with 0 dB of peaking (leaf
schematics with the drawn array and conveyor extracted). The same run on the earlier circuit with
only MTI added gave the same 2.92 MHz, so the tie alone is the fix.

The clamp's own rows and the power-down current still hold
(``signoff sim signoff/camdcc.toml wake --corner C --samples 0`` and the same for supply):

=========== ======================== ===================
corner      wake_clamp (mV)          ipd (uA)
            before, after            before, after
=========== ======================== ===================
tt          5.06, 1.82               0.224, 0.225
ss_cold     7.02, 2.23               0.180, 0.180
ff_hot      6.03, 3.70               0.299, 0.301
=========== ======================== ===================

The after column also carries the bias block's kick at enable (see the note on the conveyor's late
start), which changes what the X loops do while the clamp holds; the two changes were not run apart
for wake_clamp. The ipd before is that of run H.
