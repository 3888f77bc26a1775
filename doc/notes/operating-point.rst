Macro operating point: gmin and source stepping fail
====================================================

Symptom
-------

Every operating point of the whole macro (``xoff``, ``bw``, the loop benches) took 20 s at tt and
one to two minutes at ss_cold and ff_hot. ngspice reported that dynamic gmin stepping, true gmin
stepping and source stepping had all failed, and then found the operating point with its
transient fallback.

Cause
-----

The first guess was the beta multiplier, which has a second solution with no current and makes
its cascode line from its own current. That is not what stops the stepping. The bias block alone
(enable high, every output into a 0 V source) converges in DC by source stepping in 1 s, and
nodesets on its core (``pb``, ``nb``, ``nc``) do not help the macro.

What stops it is the macro's many feedback loops solved together from a start at 0 V: the eight
input buffers, the X-follower loops of mdcc and the TIA, with the level shifters' latches beside
them. Bisecting with nodesets taken from a converged solution at tt, 27 C showed the following.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Nodes given a nodeset (tt, 27 C)
     - Method that converged
     - Time
   * - none
     - transient fallback
     - 24 s
   * - bias core only
     - transient fallback
     - 27 s
   * - bias, tia, half, inv, clamp, ls (not mdcc)
     - transient fallback
     - 73 s
   * - bias, tia, mdcc, half, inv (not ls or clamp)
     - direct Newton
     - 3 s
   * - every block but mdcc's degeneration and Z-mirror nodes
     - direct Newton
     - 4.5 s
   * - level shifters replaced by ideal sources, no nodeset
     - source stepping
     - 17 s

So a DC solution needs a good start in every loop at once. The latches add to it: during source
stepping their 1.2 V inputs fall below threshold, the latches are free to settle either way, and
the stepping then has to flip them. ngspice's options (``itl1``, ``itl6``, ``gminsteps``,
``rshunt``, ``pivrel``, KLU) changed nothing.

Nodesets are only a start, and a start from tt misleads the other corners: the full nodeset of
tt, written relative to vdd where that fits better, gave source stepping at ff_hot, 100 C (27 s)
and the transient fallback at ss_cold, 0 C (118 s). Values that hold at every corner would have
to come from each block's own bias, block by block.

Fix so far
----------

The bias block carries a nodeset on its core (``pb`` one V_SG below vdd, ``nb``, ``nc``, the
start-up sense node), written in its schematic as a DC aid. It keeps the core off its zero-current
solution in every operating point but does not, by itself, make the macro converge in DC.

The loop benches solved a new operating point for every AC sweep (eight for the buffer loop), and
each one went through the transient fallback. They now solve their cases once, in one deck, each
case from the one before, and write every net of the macro as a nodeset for that case's sweeps.
Most sweeps then converge by direct Newton in a few seconds. A run whose operating point fails is
no longer repeated with the cases reversed: it fails the bench. The first cut's repeat also hid
that the clamped TIA case has no operating point from 0 V at ff_hot, 100 C, which is why the
cases are solved in turn.

Where things stand
------------------

The transients still start from a power-on with every node at 0 V (``uic``). The macro's first
operating point is still found by the transient fallback at every corner; the later cases of a
loop bench converge by gmin stepping from the one before. Whole loop benches took the following
times (schematic with the extracted array, one ngspice process each).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Bench, corner
     - Before
     - Now
     - Note
   * - ``tia_loop``, ff_hot, 100 C
     -
     - 0.9 min
     - first operating point by the fallback, the second by gmin stepping
   * - ``tia_loop``, tt, 100 C
     -
     - 1.6 min
     - one operating point a case
   * - ``tia_loop``, ss_cold, 0 C
     -
     - 6 min
     - one operating point a case
   * - ``buf_loop``, tt, 0 C
     - 5 min
     - 9.5 min
     - before: eight sweeps each with its own fallback; now one operating point a case, the
       x = +0.5 V case slow to reach
   * - ``buf_loop``, ss_cold, 0 C
     -
     - failed after 17 min
     - the first case (all weights full, inputs at -0.5 V) from 0 V: the fallback stopped with
       "timestep too small"; the bench now starts at rest, as the x loop does
   * - ``buf_loop``, ss_cold, 0 C, from rest
     -
     - 7.4 min
     - operating points 3 min, then sweeps that mostly need their own fallback
   * - ``buf_loop``, tt, 100 C, from rest
     -
     - 7.7 min
     - as above

The time-out of each loop bench is 30 minutes.

The fallback can also fail. The headroom bench at ff_hot, 0 C found its operating point at rest
but not at the +FS sum, where the transient fallback stopped with "timestep too small".

A DC solution at every corner needs each loop started inside itself: a nodeset on the follower
drains and sink gates in mdcc, on the output pair in the TIA and on each buffer's first stage,
with values made from each block's own bias lines so that they hold over corners. mdcc's loops
are part of it, so that step is shared with mdcc's own redesign.

Larger devices in the input buffers (80/4 um pairs, 4/10 um mirrors, tried for their offset)
made the transient fallback take 12 minutes at tt, 0 C, and the operating point of the buffer
loop's first case then failed outright, so the buffers kept their first-cut sizes for now.

In the clean-clone CI run with the extracted array and conveyor, the TIA and x loop benches found
every case at every corner, and the headroom bench found all three cases at ff_hot, 0 C this
time. The buffer loop bench did not: at ff_hot, 0 C its first operating point failed, at tt,
100 C the sweep deck of its low case failed its operating point even from the nodesets, and at
ss_cold, 0 C it was still in the fallback at the 30-minute time-out. Its row stays pending until
the macro solves in DC.
