Macro operating point: gmin and source stepping fail
====================================================

Symptom
-------

Every operating point of the whole macro (``xoff``, ``bw``, the loop benches) took 20 s at tt and
one to two minutes at ss_cold and ff_hot. ngspice reported that dynamic gmin stepping, true gmin
stepping and source stepping had all failed, and then found the operating point with its
transient fallback.

Cause
-----

The bias block alone shows it (bias with diode loads, enable high): gmin stepping fails there
too. The beta multiplier has a second solution with no current, and its cascode line is made
from the core's own current, so the stepped solutions wander between the two. The transient
fallback starts the core through its start-up branch, as the circuit does on silicon, and lands
on the right solution every time (9.32e-4 A from vdd at tt, the same as after a transient
wake-up).

Fix
---

The configuration's ngspice options skip the stepping (``noopiter gminsteps=0 srcsteps=0``), so
the transient fallback runs at once: 14 s instead of 23 s for the operating point at tt. The
benches that depend on the bias check the supply current (``xoff``, ``bw``) or the loop gain
(``tia_loop``, ``xloop``) and fail if the macro is not biased. A start-up that also converges
in a plain DC solution is still open.
