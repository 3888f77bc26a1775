Sequencer co-simulation: every clock edge counted twice
=======================================================

Symptom
-------

In the first co-simulation of camdcc_seq under ngspice (d_cosim with Icarus), the count of the
START state ran out in 0.4 us instead of 0.8 us, and ready followed clamp release by 0.2 us
instead of 0.5 us.

Cause
-----

The adc_bridge in front of the sequencer had two thresholds (0.3 and 0.7 of vddl). Between them
its output is unknown, and Verilog takes both 0 to X and X to 1 as a rising edge, so every clock
edge reached the flip-flops twice, 0.8 ns apart.

Fix
---

The bridge has one threshold at vddl/2 (in_low = in_high), so a clock edge passes no X. With it
en follows pd's fall by 0.25 us, clamp falls 0.8 us later and ready 0.5 us after that.
