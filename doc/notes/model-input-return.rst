Model: input current returned through the vb pin
=================================================

Symptom
-------

In a first trial deck of the model alone (tt parameters, vb driven through 1 kOhm as in every
bench, in1 at +0.5 V from B through 1 kOhm, the other inputs at B), the vb pin sat at 0.8024 V,
2.4 mV above its source. The transistors draw 0.024 uA from that pin at tt (row vb_pin, run E
of the README), which moves it by 0.02 mV.

Cause
-----

The model loaded each input with its 200 kOhm as a branch from the input pin to vb, so the
input current came back out of the vb pin and lifted B through the bench's 1 kOhm. In the macro
that current flows into the summing node of the input buffer, which the buffer holds at vb, and
returns through the buffer's output to the supplies, so the pin carries none of it. With all four
inputs at +0.5 V the branch would carry 10 uA and move B by 10 mV, which takes 2 % off every x and
so about 2 % of FS off the full-scale output, the whole agreement budget of the model row.

Fix
---

Each input's 200 kOhm now draws its current V(in, vb) / r_in from the input pin to vss. The input
still sees 200 kOhm to B, as the buffer gives it, and the vb pin carries no DC current in the
model. The model bench fits the gain against the pin voltages, so the 0.5 % that the 1 kOhm
sources lose into the 200 kOhm appears alike in the model and in the transistors.
