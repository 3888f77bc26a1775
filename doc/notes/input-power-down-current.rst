Input current in power-down
===========================

Symptom
-------

With en low and the inputs at 0.3 and 1.3 V, each input pin carried 2.55 to 2.67 uA
(``make pin-currents``, tt, ss_cold and ff_hot, schematic buffers with the array and conveyor
extracted). The supply current in power-down was met, so no row saw it.

Cause
-----

Each input reaches its half-gain buffer's output through RI and RF (300 kOhm) and its follower's
input tap through RA and RB (150 kOhm). In power-down the buffers' output stages are off, but the
weight gates stay above threshold, so the pairs join every buffer output to the shared X nodes.
Inputs at different levels then drive current into each other through the resistors and the pairs.

Fix
---

A switch opens each resistive path in power-down (gate en_h, 10/0.45 um, about 200 Ohm at ss_cold).
We put it where the node sits at vb in operation, so its on-resistance sees no signal swing and
adds only a fixed gain term, no distortion. In half it sits between the summing node and RF/CF, so
it adds 0.2 % to RF. In inv it sits at the midpoint of RB, where (tap + inn)/2 = vb, so it scales
the tap by about 0.07 %.

Result, schematic buffers with the array and conveyor extracted:

- ``make pin-currents``: the largest input current is 0.050 nA at tt, 0.044 nA at ss_cold and
  0.12 nA at ff_hot (records/pin_currents.txt). vdd's current in power-down did not change
  (0.47 nA at tt, 19.9 nA at ff_hot).
- ``signoff sim signoff/camdcc.toml thd --corner tt --samples 0``: -48.8 dB, the same as before
  the switches (HD2 -50.9 dB, HD3 -53.0 dB).
- ``signoff sim signoff/camdcc.toml buf_loop --corner tt --samples 0``: 57.9 deg at 0 C and
  61.4 deg at 100 C. Before the switches the tt figure was 58.4 deg.
