Pins bench: settling in power-down
==================================

The pins bench (benches/pins.sp) holds the macro in power-down and steps its inputs and weight gates
through twenty states. Each pin's current is read over the last microsecond of a state, and
post_pins.py refuses a state whose current still moves between the last two microseconds.

Symptom
-------

With states of 5 us the first run at tt failed that check in state 0 (vdd 80 nA, then 55 nA a
microsecond later). Every pin carried a decaying current after each step, the weight gates too,
with a time constant of about 2.5 us.

Cause
-----

In power-down the buffers' outputs and both X nodes float. The array's channels join them, and they
charge from the inputs through the buffers' resistors (200 kOhm in, 100 kOhm feedback) into the
array's gate and junction capacitance. The gates see the channel move, so the weight pins carry the
same tail. The supply bench sees part of this tail as well: its power-down window ends 1.95 us after
the power-on, where it reads 0.082 uA at tt. Held for 30 us, vdd draws 0.3 nA at tt and 17 nA at
ff_hot.

Fix
---

Each state now lasts 30 us, twelve time constants. We also had to keep the 10 ns print step: with a
50 ns step and the default largest step, ngspice stopped at 0.5 ns ("timestep too small" at the
weight pins, which start from 0 V with uic). The deck now asks for a 10 ns step and a 100 ns largest
step, and a run takes about two minutes a corner.
