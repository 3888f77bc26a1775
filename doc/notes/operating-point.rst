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

What was tried
--------------

Skipping the stepping (``noopiter gminsteps=0 srcsteps=0``) let the transient fallback run at once,
14 s instead of 23 s at tt, but in the whole sign-off run the fallback then failed with "timestep
too small" at power-on for the mac bench at tt and for thd and supply at ss_cold, so the options
were taken back out.

Where things stand
------------------

The transients start from a power-on with every node at 0 V (``uic``), which avoids the
operating point in power-down altogether. The operating-point benches (``xoff``, ``bw``, the loop
benches) keep the slow fallback and check the supply current or the loop gain, so a macro left
unbiased fails them. A start-up that also converges in a plain DC solution is still open.

The loop benches cannot avoid the operating point, because an AC sweep needs one. Their settings
change by ``alter`` without a reset, so each operating point after the first starts from the one
before it, and a run whose first operating point fails is repeated once with the cases in the
opposite order (seen at ff_hot, 0 C for the x1 loop). In a clean-clone run the x1 loop at tt, 0 C
needed that repeat and passed the bench's 20-minute time-out, which is now 60 minutes. The x1 loop
deck now takes its first operating point at rest (inputs at B, zero weights) and reaches the
extreme X currents from there: at tt, 0 C the bench then took 4.5 minutes with no repeat, and at
ff_hot it needed no repeat either; at ss_cold, 100 C it still needed one. The TIA loop's first case
is already at rest, and an extra operating point there made its first run at tt, 100 C fail, so the
TIA deck goes without it.

At ss_cold, 100 C the x1 loop failed both runs when both started at rest, while in the clean-clone
run the repeat from the extremes, without the rest point, had passed there. The repeat therefore
takes the other choice of first operating point. This last combination was not run as a whole
before the session ended.
