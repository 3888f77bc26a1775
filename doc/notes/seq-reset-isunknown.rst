Sequencer reset test: every sample unknown
==========================================

Symptom
-------

The first run of ``seq_reset`` counted 1384 unknowns in 1378 samples. Its own message for each
output change printed en, clamp and ready as plain 0 and 1.

Cause
-----

Icarus Verilog 13 returns 1 for ``$isunknown`` of a concatenation such as
``{en, clamp, ready}``, even when every bit is known. The same function of a vector variable is
right.

Fix
---

The testbench gathers the outputs in a vector (``assign outputs = {en, clamp, ready}``) and tests
that. The count is then 0 on the present RTL. On a scratch copy of the RTL with en left out of the
reset branch the test counted 210 unknowns, so it does see an output that reset misses.
