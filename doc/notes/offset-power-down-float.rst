Offset bench: timestep too small while powered down
===================================================

Symptom
-------

After the buffer change of attempt 3 (see the note on the input buffers' offset), sample 12 of
``signoff sim signoff/camdcc.toml offset --corner tt -j 2`` stopped at 51 ns with "timestep too
small" at node en_h. The other 29 samples at tt and all 30 at ff_hot ran. Rerun alone from its own
deck, the sample stops at the same time.

Cause
-----

The bench starts from power-on with every node at 0 V and holds the macro powered down until
0.1 us. In power-down the buffers' outputs and X float, so the array floats with them, and the
inner nodes of its series units have nothing but gmin to ground. The power-on step leaves them near
2.4 V. Just before the stop, one of them (a2n[4]) swung between 1.8 and 2.6 V within 10 ns while
its neighbours stood still. That swing is numerical, and the Newton iteration then failed at en_h,
which was at 0 V and not moving. Any change of the step history (a shorter stop time, a
maximum step of 2.5 ns) moved or hid the failure, so it was not treated as fixed by those.

Fix
---

The deck sets ``.option rshunt=1e12``, which puts 1 TOhm from every node to ground. At 0.8 V
that is under 1 pA a node, far below anything the bench measures. Sample 12 then runs to the end
in the same time as the others (69 s with 10 GOhm and 74 s with 1 TOhm, against 115 s with a
2.5 ns maximum step).
Both corners of the offset bench were run again with the option in place.

The rshunt option did not end it. In the clean-clone CI run after this change, sample 1 at tt
stopped the same way at 51 ns ("timestep too small", trouble at en_h), while the sample that the
option had fixed ran through. Both times the Newton iteration failed at the en level shifter's
output, which at that moment is still resolving its latch from 0 V. The deck now also starts both
level shifters latched in their power-down state with ``.ic`` (en_h low, clamp_h high, and the
latches' inner nodes to match), as they sit before any enable. With that, sample 1 of the CI run,
rerun alone from its own deck, ran to the end (out 7.46 mV, in1 2.08 mV). The benches that judge
the level shifters' power-on (startup, wake, mac) still start them from 0 V.
