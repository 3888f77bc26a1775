Ready after clamp release
=========================

Symptom
-------

In ``make crossings`` the ``wake_ready`` row missed at ss_hot (2.06 %) and at ff_hot_rc_slow
(1.06 %): when ready rose, the output was still more than 1 % of the wake-up step from its final
value. The sign-off corners had 0.41 % (tt), 0.87 % (ss_cold) and 0.25 % (ff_hot) on the same
circuit (``signoff sim signoff/camdcc.toml wake --corner C``).

Cause
-----

After clamp release the output overshoots by about 17 % of the step within 0.1 us and then
settles with a time constant near 0.18 us (tt). At the slow and hot crossing it needs about
0.55 us to reach 1 %, and the sequencer's SETTLE state lasted five cycles (0.5 us at 10 MHz).
The wake-up time itself (output within 1 %, at most 2 us) was met everywhere, at 1.63 us worst.

Fix
---

``N_SETTLE`` is now 7, so ready rises 0.7 us after clamp release, 1.8 us after pd falls, still
inside the 2 us wake-up budget. With it the wake bench gives 0.64 % at ss_hot, 0.41 % at
ff_hot_rc_slow and at most 0.25 % at the sign-off corners.

The overshoot came from the conveyor's bias, which started so late that the X loops were still
starting up when the clamp fell (see the note on the conveyor's late start). With the bias block's
kick at enable the overshoot is at most 0.12 %, and 0.6 us after clamp release the output is within
0.09 % of its final value at the sign-off corners and at ss_hot and ff_hot_rc_slow. ``N_SETTLE`` is
now 6, so ready rises 0.6 us after clamp release. Five cycles would also hold (at most 0.12 % at
0.5 us), but the sequencer's bench asserts pd in SETTLE at a time that five cycles would turn into
one cycle of RUN, so that window would no longer test what it is named for.

With six cycles, ``wake_ready`` reads 0.005 % (tt), 0.041 % (ss_cold), 0.058 % (ff_hot), 0.086 %
(ss_hot, 100 C) and 0.005 % (ff_hot_rc_slow, 100 C), from
``signoff sim signoff/camdcc.toml wake --corner C --samples 0`` and, for the crossings,
``signoff sim records/camdcc_records.toml wake --corner C --at temp=100 --samples 0`` (leaf
schematics with the drawn array and conveyor extracted).
