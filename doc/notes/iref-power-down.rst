bias: the reference current in power-down
=========================================

Symptom
-------

In power-down a switch (MN3) held the iref pin at vss, so the system's 10 uA reference kept
flowing into the macro, five times the 2 uA power-down limit. The supply bench did not see it,
because its reference was an ideal current source from a supply of its own, and ipd read vdd
alone (0.04 uA at ff_hot).

Cause
-----

The pin was pulled down rather than opened, and the bench measured only the macro's own supply.

Fix
---

A series switch MSW (4/0.5 um, gate en_h) joins the pin to the iref mirror's gate line ``ir``,
and MN3 now rails ``ir`` to vss in power-down. With the pin open, the reference has nowhere to
go and its output rises to its rail.

The benches' reference is now a PMOS mirror output on vdd (20/8 um, its diode branch on a
source of its own at the same voltage), so the supply bench's ipd counts whatever flows into iref
together with the macro's own current. At tt, 27 C (schematic) ipd is 0.017 uA and iact is
0.942 mA, which now includes the 10 uA of the reference.
