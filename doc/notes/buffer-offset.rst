Input buffers: offset against the loop's phase
==============================================

Each input drives two pairs through half (gain -1/2) and inv (gain -1), so the pairs see
inp - inn = x - 3 V_os,half + 2 V_os,inv. An error of either buffer goes straight into the channel's
input and is scaled by its weight, so an output trim can't remove it. The rows in1_offset to
in4_offset hold it to 6 mV (\|mean\| + 3 sigma, referred to the input).

Symptom
-------

With the first cut's buffers the rows measured 37.4 to 43.1 mV at tt and ff_hot (sigma about 13.6 mV,
30 samples, extracted array and conveyor).

Cause
-----

Both buffers are two-stage Miller op-amps with a PMOS pair and an NMOS mirror. The kit's mismatch
model gives a threshold sigma of 4.5 mV um (PMOS) and 7 mV um (NMOS) for one device over
sqrt(W L), so 6.4 and 9.9 mV um for a pair. The first cut's 10/1 um pair gives 2.0 mV and its 6/2 um
mirror 2.9 mV before the ratio gm(mirror) / gm(pair). Measured on one channel (see below), each buffer
has about 3 mV sigma, and the balanced drive multiplies this by sqrt(9 + 4), about 3.6.

What the array and conveyor add
-------------------------------

We ran the offset bench with the buffers' devices free of mismatch (mm_ok=0 added to every MOS line of
build/cells/half.spice and inv.spice after `make cells`, not committed):

    signoff sim signoff/camdcc.toml offset --corner tt --samples 10 -j 2

Every channel read the same, 1.47 to 1.51 mV at \|mean\| + 3 sigma (mean 0.74 mV, sigma 0.25 mV, tt,
extracted array and conveyor). The four channels move together from sample to sample, so this part
is the conveyor's X offset, common to all inputs. That leaves about 4.5 mV for the buffers.

Sizes tried
-----------

The trials use benches/buf_trial.py, which takes one channel's half, inv and array from build/cells
with X held at vb, and reports each buffer's loop phase margin (broken at M1's gate, as the buf_loop
bench does) and the buffers' offsets over fixed seeds at tt. The edits name a device or a group (PAIR
is M1 and M2, MIRROR is M3 and M4), for example:

    python3 benches/buf_trial.py --seeds 20 MT.w=12u MT.ng=6 PAIR.w=40u PAIR.l=2u PAIR.ng=4 \
        MIRROR.w=2u MIRROR.l=4u CC.w=14u CC.l=14u RZ.l=80u

Only the last row was repeated with the script as committed (58.2 deg at tt); the other rows were
made with an earlier version of the same one-channel deck, whose edits and measurements were alike.

Phase margin is the worst of half and inv at x = -0.5 and +0.5 V (always half at -0.5 V).
"spec" is \|mean\| + 3 sigma of inp - inn, the buffers' part of the row.

+-------+-----------+------------+-----------+------------+-------------+--------------+-------------+
| tail  | pair W/L  | mirror W/L | CC side,  | PM tt      | PM ff, 100 C| sigma half,  | spec (seeds)|
|       | (um)      | (um)       | RZ length | (deg)      | (deg)       | inv (mV)     | (mV)        |
+=======+===========+============+===========+============+=============+==============+=============+
| 6 uA  | 10/1      | 6/2        | 7, 40     | 55.5       |             | 2.84, 3.51   | 42.0 (30)   |
+-------+-----------+------------+-----------+------------+-------------+--------------+-------------+
| 6 uA  | 80/4      | 4/10       | 7, 40     | 7.5        |             | 0.53, 0.66   | 7.8 (30)    |
+-------+-----------+------------+-----------+------------+-------------+--------------+-------------+
| 6 uA  | 80/4      | 6/2        | 7, 40     | 19.8       |             |              |             |
+-------+-----------+------------+-----------+------------+-------------+--------------+-------------+
| 6 uA  | 10/1      | 4/10       | 7, 40     | 38.9       |             |              |             |
+-------+-----------+------------+-----------+------------+-------------+--------------+-------------+
| 24 uA | 80/2      | 2/10       | 14, 80    | 47.9       |             | 0.61, 0.70   | 11.0 (30)   |
+-------+-----------+------------+-----------+------------+-------------+--------------+-------------+
| 6 uA  | 40/2      | 2/4        | 10, 80    | 49.8       | 42.2        | 1.16, 1.62   | 17.1 (20)   |
+-------+-----------+------------+-----------+------------+-------------+--------------+-------------+
| 12 uA | 80/2      | 2/4        | 14, 80    |            | 42.9        | 0.88, 1.19   | 12.2 (20)   |
+-------+-----------+------------+-----------+------------+-------------+--------------+-------------+
| 12 uA | 60/2      | 2/6        | 14, 80    |            | 43.2        | 0.82, 1.02   | 10.9 (20)   |
+-------+-----------+------------+-----------+------------+-------------+--------------+-------------+
| 12 uA | 40/2      | 2/4        | 14, 80    | 58.2       | 50.1        | 1.16, 1.57   | 16.2 (20)   |
+-------+-----------+------------+-----------+------------+-------------+--------------+-------------+

The second row is the earlier attempt (80/4 um pair, 4/10 um mirror). Its offset is close to what the
row needs, but the loop is left with 7.5 deg. Two things take the phase, and each was tried alone (rows
three and four):

* The pair's gate capacitance (about 0.5 pF for 320 um2) sits on neg, so the divider is no longer
  compensated (Rin CI = Rf CF holds for the signal, but the loop sees CF / (CI + CF + C_gate)), and
  the pair's own f_T falls toward the crossover.
* A long mirror puts its pole (gm over the two gate capacitances) near the crossover.

The 24 uA row shows a third limit. A mirror of low gm needs a large V_GS, so o1m sits at 1.72 V while
o1 is held at M6's V_GS (0.66 V), and the finite first-stage gain turns that difference into a
systematic offset of -5 mV a buffer.

More tail current helps both ways: in weak inversion the pair's gm grows with the current and the
mirror's only with its square root, and the mirror pole moves up. The Miller cap then grows with the
tail current to hold the crossover, and a longer RZ recovers phase.

Chosen sizes
------------

Tail 12 uA (MT 12/2 um), pair 40/2 um, mirror 2/4 um, CC 14 um square and RZ 2/80 um, the last row of
the table. The active current grows by 8 x 6 uA.

+-------------------------------------------+-----------------------------------------+-------------+
| figure                                    | command                                 | result      |
+===========================================+=========================================+=============+
| buf_pm, ff_hot, 0 and 100 C               | signoff sim signoff/camdcc.toml         | 54.0 deg at |
|                                           | buf_loop --corner ff_hot --at           | 0 C, 55.4   |
|                                           | temp=0,100 -j 2                         | deg at 100 C|
+-------------------------------------------+-----------------------------------------+-------------+
| buf_pm, tt, 0 and 100 C                   | the same, --corner tt                   | 57.2, 58.6  |
|                                           |                                         | deg         |
+-------------------------------------------+-----------------------------------------+-------------+
| buf_pm, ss_cold, 0 and 100 C              | the same, --corner ss_cold              | 60.0, 61.3  |
|                                           |                                         | deg         |
+-------------------------------------------+-----------------------------------------+-------------+
| in1..in4_offset, tt, 30 samples           | signoff sim signoff/camdcc.toml offset  | 15.1 to     |
|                                           | --corner tt -j 2                        | 18.0 mV     |
|                                           |                                         | (sigma 4.85 |
|                                           |                                         | to 5.81 mV) |
+-------------------------------------------+-----------------------------------------+-------------+
| out_offset, tt, 30 samples                | the same run                            | 26.5 mV     |
+-------------------------------------------+-----------------------------------------+-------------+
| in1..in4_offset, ff_hot, 30 samples       | the same, --corner ff_hot               | 16.8 to     |
|                                           |                                         | 19.2 mV     |
+-------------------------------------------+-----------------------------------------+-------------+
| out_offset, ff_hot, 30 samples            | the same run                            | 24.3 mV     |
+-------------------------------------------+-----------------------------------------+-------------+
| bw and peaking, ss_cold                   | signoff sim signoff/camdcc.toml bw      | 2.84 MHz, 0 |
|                                           | --corner ss_cold -j 2                   | dB          |
+-------------------------------------------+-----------------------------------------+-------------+
| bw and peaking, ff_hot                    | the same, --corner ff_hot               | 4.29 MHz,   |
|                                           |                                         | 1.30 dB     |
|                                           |                                         | (1.08 dB    |
|                                           |                                         | before)     |
+-------------------------------------------+-----------------------------------------+-------------+
| thd, tt                                   | signoff sim signoff/camdcc.toml thd     | -48.4 dB    |
|                                           | --corner tt -j 2                        |             |
+-------------------------------------------+-----------------------------------------+-------------+
| headroom, ff_hot, 0 and 100 C             | signoff sim signoff/camdcc.toml         | 114.8 mV    |
|                                           | headroom --corner ff_hot -j 2           |             |
+-------------------------------------------+-----------------------------------------+-------------+
| mac (function), tt                        | signoff sim signoff/camdcc.toml mac     | 0.44 % FS   |
|                                           | --corner tt -j 2                        | (0.33 %     |
|                                           |                                         | before)     |
+-------------------------------------------+-----------------------------------------+-------------+
| wake, wake_clamp, wake_ready, tt          | signoff sim signoff/camdcc.toml wake    | 1.29 us,    |
|                                           | --corner tt -j 2                        | 3.7 mV,     |
|                                           |                                         | 0.45 %      |
+-------------------------------------------+-----------------------------------------+-------------+

Every figure in this table comes from the schematic buffers with the extracted array and conveyor.
Every corner and temperature of buf_pm now finds its operating point, and every one is met.

What is left
------------

At about 1.2 mV (half) and 1.6 mV (inv) sigma, the buffers give about 5 mV sigma at the input. The
row needs about 0.4 mV a buffer, four times less in sigma and so sixteen times the area, which this
loop can't carry at 12 uA. Reaching it needs either far more current in the first stage or a first
stage whose mirror and pair sit out of the fast path (for example a folded cascode with the Miller
cap at its cascode node), or a trim of each buffer.

The slower buffers also cost some peaking at ff_hot. They now cross over near 10 MHz instead of
17 MHz, and their phase adds to the peak near 3 MHz: 1.30 dB against 1.08 dB with the first cut's
buffers. With the zero in each X loop (see the note on the X loop's zero) the two together give
0.87 dB at ff_hot, 0.06 dB at tt and 0 dB at ss_cold, where the bandwidth is 2.47 MHz
(``signoff sim signoff/camdcc.toml bw --corner C -j 1``, extracted array and conveyor).
