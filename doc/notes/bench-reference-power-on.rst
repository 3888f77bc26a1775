Bench reference: timestep too small at the enable edge
======================================================

Symptom
-------

With the benches' reference made a PMOS mirror on vdd, two of 30 mismatch samples of ``cmleak``
at tt and two of 30 of ``offset`` at ff_hot stopped at 0.102 us, the enable edge after power-on,
with "timestep too small" at node refd or iref.

Cause
-----

In power-down the iref pin is open, so the mirror's output sits in triode near vdd. When enable
closes the pin's switch, the pin falls by about 2.5 V in a few ns, and the drain-gate capacitance
of the output device kicks the mirror's gate, refd, which only the diode's 1/gm holds. Some
mismatch draws made that step stiff enough to stop the time step.

Fix
---

refd is decoupled to the mirror's supply with 5 pF, as a reference's gate would be. Sample 8 of
``offset`` at ff_hot, rerun alone from its own deck for 1.5 us, stops at 0.102 us without the
capacitor and passes with it.
