Mismatch benches: operating points in place of power-on transients
==================================================================

The three mismatch benches run at every sample, so they set most of the sign-off's time. ``xoff``
ran 3 us, ``offset`` 21.5 us and ``gainmm`` 10 us of transient from a power-on with every node at
0 V, because the macro's operating point used to fail for some samples (see the note on the
macro's operating point). Since the bias block's cascode line was fixed, the operating point is
found by gmin stepping, so the benches now read DC solutions with the macro enabled
(``benches/lib/on.inc``: en high, clamp low, the level shifters' nodesets).

Design
------

``xoff`` is one ``.op`` with every input at B and every weight zero. It reads V(x1) - V(x2) and
fails when vdd carries under 300 uA, which means the macro is not biased.

``offset`` and ``gainmm`` are one DC sweep each, driven by ``benches/lib/states.inc``. The outer
source ``vstate`` walks the weight states and the inner source ``vx`` steps the input of the
channel whose state it is:

.. list-table::
   :header-rows: 1

   * - State
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5 to 8
     - 9 to 12
     - 13 to 16
   * - Channel
     -
     - 1
     - 1
     - 1
     -
     - 2
     - 3
     - 4
   * - w
     - 0
     - -1
     - 0
     - +1
     - 0
     - as 1 to 4
     - as 1 to 4
     - as 1 to 4

Only the first point, the zero state, is solved from scratch. Every later point moves one
channel's gates by 0.25 V (or one input by x) from the point before and is solved from it, which
takes a few Newton iterations. ``offset`` steps x through 0 and +0.25 V, so it has the same
three points a channel as the old staircase (w = +1 at x = 0 and +0.25 V, w = -1 at x = 0), and
nine points at zero weight. ``post_offset.py`` checks that every row is the point it should be,
that vdd carries 300 uA or more at every point and that the nine zero-weight outputs agree within
1 mV, and it keeps its figures and their names (the output offset is the first point's). ``gainmm`` steps x through -0.25 and +0.25 V over
states 0 to 7 and checks the length and order of the sweep and the supply current in the deck.
Each bench saves only the vectors it reads.

Failures on the way
-------------------

The first version gave each state its own ``op`` after ``alter``. Every ``op`` starts from
scratch with gmin stepping (5 to 7 s at tt), so ``offset`` took about as long as the transient.
The second gave each channel its own nested sweep, from w = -1. In
``signoff sim signoff/camdcc.toml offset --corner tt --samples 30 -j 2``, sample 28 could not
start the sweep of channel 4: dynamic gmin stepping, true gmin stepping and source stepping all
failed, and the transient operating point stopped with "timestep too small", so the sample gave no
value. Its first three channels and the other 29 samples ran. A point away from the zero state is
harder to find from nothing, and a sweep that starts from the zero state never has to. The zero
state itself was found by dynamic gmin stepping in all 180 runs of the comparison below. Should it
fail, ngspice goes on to source stepping and then to a transient operating point, the power-on
that the old decks ran, and the bench still checks the supply current before it reads a figure.

On the circuit with the input buffers' power-down switches, whose eight devices moved every later
device's mismatch draw, the first clean-clone CI lost one sample of ``offset`` (ff_hot, seed 20):
dynamic and true gmin stepping and source stepping failed with singular matrices in R_F's segments,
and the transient operating point stopped with "timestep too small". With 1 TOhm from every node
to ground (``.option rshunt=1e12`` in ``benches/lib/on.inc``), the same deck solved by dynamic gmin
stepping in 13 s, and sample 1 at ff_hot, which had solved without it, moved by under 2 uV at the
output.

The direct Newton iteration fails on the whole macro at every corner tried, and at ss_cold it is
also slow. The same ``xoff`` deck (ss_cold, sample 1) took 87.5 s, of which 75 s went to the direct
iteration before dynamic gmin stepping found the point. With ``.option noopiter`` it took 12.6 s
and gave the same figure (-0.48538 mV). ``benches/lib/on.inc`` now sets it, so every bench that
includes it skips the direct iteration. ``signoff sim signoff/camdcc.toml bw --corner ss_cold
--samples 0`` went from 170 s to 26 s with the same figures (2.28197 MHz, 0 dB), and the model
bench at ss_cold gave the same seven figures in about the same time.

Old against new
---------------

The old figures come from a ``signoff run signoff/camdcc.toml -j 4`` of the transient decks on the
same circuit, which stopped during the offset bench. Samples 26 to 30 of ``offset`` at tt were run
again from that run's own decks (sample 25 as well, which came out exactly as before). The new
figures are ``signoff sim signoff/camdcc.toml BENCH --corner C --samples 30 -j 2`` of the DC decks.
Both use fixed seeds, so every sample is the same mismatch draw in both. All figures are from the
schematic with wire loads and the drawn array and conveyor extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Limit
     - Old, abs(mean) + 3 sigma
     - New, abs(mean) + 3 sigma
     - Largest difference of one sample
   * - xoff_mv
     - tt
     - 6 mV
     - 2.0082 mV
     - 2.0082 mV
     - 0.00004 mV
   * - xoff_mv
     - ss_cold
     - 6 mV
     - 2.0007 mV
     - 2.0007 mV
     - 0.00005 mV
   * - xoff_mv
     - ff_hot
     - 6 mV
     - 2.0056 mV
     - 2.0055 mV
     - 0.00004 mV
   * - out_mv
     - tt
     - 45 mV
     - 28.268 mV
     - 28.272 mV
     - 0.016 mV (sample 13)
   * - in1_mv
     - tt
     - 6 mV
     - 2.8730 mV
     - 2.8740 mV
     - 0.0013 mV
   * - in2_mv
     - tt
     - 6 mV
     - 3.5487 mV
     - 3.5498 mV
     - 0.0011 mV
   * - in3_mv
     - tt
     - 6 mV
     - 3.0176 mV
     - 3.0187 mV
     - 0.0011 mV
   * - in4_mv
     - tt
     - 6 mV
     - 2.1726 mV
     - 2.1737 mV
     - 0.0011 mV
   * - gain_mm_pct
     - tt
     - 2 %
     - 0.6144 %
     - 0.6139 %
     - 0.0013 % (sample 8)

Every difference is under 0.07 % of its limit. The channel offsets of the DC deck sit 1.1 uV above
the old ones in every sample, and the output offset differs by up to 16 uV: the old deck read
each step after 1.5 us of settling and the DC deck reads the settled point. At ff_hot the DC deck
gives 25.21 mV for the output offset and 2.18 to 3.53 mV for the channel offsets, the figures of the
last sign-off run of the transient deck (run H in the README).

Mean time of a run, from the same runs, with other simulations sharing the machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Transient deck
     - DC deck
   * - xoff
     - tt, ss_cold, ff_hot
     - 28.9, 32.9, 33.5 s
     - 11.6, 13.9, 10.0 s
   * - offset
     - tt, ff_hot
     - 110 s (61 to 73 s on a quiet machine)
     - 13.5, 11.3 s
   * - gainmm
     - tt
     - 69.3 s
     - 14.3 s

The three benches make 180 runs in a sign-off, about 3.2 hours of CPU before and 0.6 hours now.

Loop and headroom benches
-------------------------

The same waste sat in the loop benches' operating-point deck and in the headroom deck, whose cold
runs were the longest single runs of the sign-off (buf_loop at ss_cold and 0 C took 7.2 minutes in a
``signoff run signoff/camdcc.toml -j 4`` of the earlier circuit). The operating-point deck of
``benches/loop.py`` now skips the direct iteration; its AC sweeps keep it, because they start from
the nodesets that deck writes. ``benches/headroom.py`` includes ``benches/lib/on.inc`` instead of
its own copy of those lines. ``signoff sim signoff/camdcc.toml BENCH --corner ss_cold --samples 0``
on the present circuit: buf_loop 275 s for both temperatures (59.5 and 63.4 deg), xloop 151 s
(75.1 and 76.5 deg), tia_loop 155 s (71.1 and 72.0 deg) and headroom 42 s (128.0 mV), the same
figures as run I (see the README).
