Macro operating point: gmin and source stepping fail
====================================================

Symptom
-------

Every operating point of the whole macro (``xoff``, ``bw``, the loop benches) went through
ngspice's whole ladder: dynamic gmin stepping, true gmin stepping and source stepping all failed,
and the transient fallback found the point. That took 30 to 40 s at tt and up to several minutes
at ss_cold, 0 C, where the fallback sometimes stopped with "timestep too small". The loop benches
solve several points each, so they carried 30-minute time-outs and one of them still timed out in
CI.

Cause
-----

We first blamed the macro's many loops solved together (buffers, X followers, TIA). Taking blocks
out one at a time said otherwise. With the buffers and the TIA replaced by ideal controlled
sources, the stepping still failed; with the bias block replaced by fixed voltages on its output
lines, the whole macro converged by dynamic gmin stepping in 7 s. The bias block alone (every
output into a PMOS diode, enable high, ``.option noopiter``) failed gmin stepping as well, and
only source stepping found it.

Inside the bias block the start-up was not the problem (removing it changed nothing). The cascode
line ``nc`` was. Its diode ``MC`` was fed by ``M5``, a copy of the core's own PMOS current, and
``nc`` drives the core's cascodes ``M1C`` and ``M2C``. So the core current set its own cascode
bias, a second positive-feedback loop beside the beta multiplier's. Along the gmin path the core
turns on, and with that loop it does so with a fold, where the continuation can't follow. Shorting
the core cascodes, or feeding ``nc`` from anything that does not depend on the core, let dynamic
gmin stepping finish.

Fix
---

``M5`` is now a small PMOS switch on ``en_hb`` in series with ``R5``, a 600 kOhm rhigh resistor,
so the cascode line gets about 3.5 uA from vdd while enabled and nothing in power-down (``MN2``
still rails ``nc`` there). ``MC`` is unchanged. The core current barely moves (``nb`` within
3 mV, bias block alone at tt, ss 0 C and ff 100 C), and the sink bottoms ``n1`` sit at 0.20 to 0.39 V against 0.30 to 0.42 V before, still clear
of both devices' saturation voltages. The nodeset on the core stays, with ``nc`` at its new
value.

The same operating-point deck (the macro at rest, enable high, unclamped, extracted array and
conveyor, one ngspice thread) before and after:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Before
     - After
   * - tt, 27 C
     - transient fallback, 32 s
     - dynamic gmin stepping, 5 s
   * - ss, 3.0 V, 0 C
     - transient fallback, 203 s
     - dynamic gmin stepping, 60 s
   * - ss, 3.0 V, 100 C
     -
     - dynamic gmin stepping, 6 s
   * - ff, 3.6 V, 0 C
     -
     - dynamic gmin stepping, 8 s
   * - ff, 3.6 V, 100 C
     - transient fallback, 50 s
     - dynamic gmin stepping, 12 s

Without the nodeset on the core, ff at 100 C still needed source stepping, so the nodeset stays.

With this, every operating point of the loop benches is found in DC. ``buf_loop`` at every corner,
0 and 100 C (``signoff sim signoff/camdcc.toml buf_loop --corner C --at temp=0,100``) found every
case by dynamic gmin stepping, in 72 s (ff_hot), 240 s (tt) and 325 s (ss_cold) for both
temperatures, where it had failed at three of six before. Cold is the slow side: the direct
Newton iteration does not finish there, and each AC sweep solves its own point again.

The loop benches keep their structure: one deck solves the cases in turn, each from the one
before, and hands each case's point to its sweeps as nodesets. A failed operating point fails the
bench; there is no retry.
