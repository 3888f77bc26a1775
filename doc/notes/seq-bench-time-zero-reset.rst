Sequencer bench: reset held from time zero
==========================================

Symptom
-------

The first run of ``seq_bench`` failed its power_on window. rst_n was low from time zero, but
clamp stayed low (with en and ready) until 52.5 ns, just after the first rising clock edge.

Cause
-----

d_cosim gives the RTL the level of each input at time zero without an edge. The reset flops are
written as ``always_ff @(posedge clk or negedge rst_n)``, so with no falling edge on rst_n they
first see the reset when the clock edge at 51 ns samples it low. Until then the outputs have never
been assigned, and the bridges show them as low. In gates the reset pin is level
sensitive and acts at once, so this is a property of the co-simulation and not of the RTL.

Fix
---

The bench leaves the outputs unjudged before the first clock edge. Every later reset (in OFF,
START, SETTLE and RUN) is judged from 5 ns after rst_n falls, and each took the outputs to OFF
within that time. The RTL is unchanged. The macro's benches see the same 51 ns at power-on,
which ``benches/lib/seq.inc`` already drives as low (the safe state).
