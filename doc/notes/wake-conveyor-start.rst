Wake: the conveyor starts late
==============================

Symptom
-------

After clamp release the wake bench's output overshot its final value by 20.0 % of the step at tt,
11.7 % at ss_cold and 99 % at ff_hot (table below). At tt, X stood up to 23.8 mV above B when the
clamp fell, after sagging to 0.6 V in the 0.2 us before it.

Cause
-----

ib_mdcc is the gate line of the conveyor's six PMOS mirrors (40/6 um, each with 30 kOhm of rppd
degeneration), about 5 pF. The conveyor holds it at vdd in power-down, and after enable only the
10 uA of MK0 pulls it down. At tt it began to move about 50 ns after enable, once the cascode line
nc had risen, fell at about 4 V/us until the diode conducted, and then settled with a time
constant near 0.22 us (5 pF against the 30 kOhm and 1/gm), still 74 mV high 0.75 us after
enable. The followers' PMOS sources carry nothing until the line is a threshold below vdd, so
drain1 and drain2 sat at 0 V and the X loops were dead. They
started about 0.3 us after enable and were still in their own start-up (drains ringing up to
2.7 V, X down to 0.6 V) when the clamp fell 0.8 us after enable. The TIA then took the loops'
last settling as a step at its input.

Fix
---

The bias block gives ib_mdcc a kick at enable that ends by itself. While it lasts, a transmission
gate (MGN, MGP) joins the line to a branch of four units of the conveyor's own diode (MD 160/6 um,
RD rppd 8/232 um) fed by four units of the iref mirror (MX, switched by MXC). The line then carries
five times its current through a fifth of its impedance, and settles where it will settle alone, so
nothing moves much when the branch lets go.

A timer ends the kick about 0.45 us after enable at tt (0.55 us at ss_cold, 0.4 us at ff_hot). A
1.25 uA copy of the core current (MT on nb) discharges a 0.3 pF cmim from vdd into a slow inverter.
The transmission gate opens first. Two gate delays later MXC opens the sink and MKP pulls the
branch's node to vdd, so it never floats. In power-down the timer sits at vdd with its sink off and
nothing in the kick draws current.

Three earlier versions did not hold over the corners (prototype runs of the wake deck):

* A kick diode of short devices (L = 2 um, scaled in W). It settled 40 mV (tt) to 110 mV (ff_hot)
  away from the line's own level, so the line jumped when the kick ended. The branch now uses the
  conveyor's unit.
* A timer made of an rhigh resistor and a cmim. Its kick lasted 0.24 us at ff_hot and 0.55 us at
  ss_cold, too short when hot.
* A timer fed from ir. The iref pin, open and at vdd in power-down, dumps its charge into ir at
  enable and held ir at 1.5 V for 0.1 us at ss_cold, which ended the kick before the line had
  moved. The core current has no such dump.

Cutting the sink at the same moment as the gate opened let the diode pull the line up by 20 mV at
tt, hence the order above. With the sink cascoded from nc and switched at its gate, the kick's end
coupled into nc, which is a weak line fed by rhigh, and moved ib_tia by 7 % for a few nanoseconds,
so the startup row read 0.48 us at tt instead of 0.25 us (``signoff sim signoff/camdcc.toml startup
--corner tt --samples 0``). MXC now switches the sink and nc carries nothing of the kick.

Results
-------

``signoff sim signoff/camdcc.toml wake --corner C --samples 0`` at the sign-off corners and
``signoff sim records/camdcc_records.toml wake --corner C --at temp=100 --samples 0`` at the two
crossings, leaf schematics with the drawn array and conveyor extracted. X is read when the clamp
pin falls. "Before" is the earlier circuit run with the same wake deck, SETTLE at seven cycles;
"after" is this circuit with SETTLE at six (see the note on ready after clamp release).

====================== ========= ========= ============ =========== ========== ===========
corner                 overshoot X - B     X1 - X2      wake        ready      wake_clamp
                       (%)       (mV)      (mV)         (us)        (%)        (mV)
====================== ========= ========= ============ =========== ========== ===========
tt, before             20.0      23.8      1.35         1.386       0.154      5.06
tt, after              0.005     0.08      0.021        1.288       0.005      1.82
ss_cold, before        11.7      9.90      2.41         1.500       0.247      7.02
ss_cold, after         0.000     0.13      0.041        1.360       0.041      2.23
ff_hot, before         99.0      30.5      15.4         1.382       0.204      6.03
ff_hot, after          0.12      1.05      0.30         1.242       0.058      3.70
ss_hot, after          0.09      0.14      0.062        1.348       0.086      1.21
ff_hot_rc_slow, after  0.01      0.44      0.025        1.365       0.005      2.04
====================== ========= ========= ============ =========== ========== ===========

At ff_hot the output first fell 27 % of the step below mid-rail and then rose to twice the step
before the fix. What is left there now is the X loops' own start-up, which takes about 0.5 us from
the moment ib_mdcc arrives, so at ff_hot the loops are up with little to spare. The kick brings
ib_mdcc within 70 mV of its final value about 0.3 us after enable at tt, ss_cold and ff_hot
(prototype runs with the sink switched at its gate); before, it took 0.75 us at tt. With the loops up while the
clamp holds, the output also sits closer to mid-rail in that time (wake_clamp). The rows
``wake_x`` (at most 2 mV), ``wake_x_diff`` (at most 1 mV) and ``wake_overshoot`` (at most 5 %)
hold it.
