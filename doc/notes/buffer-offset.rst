Input buffers: offset against the loop's phase
==============================================

Each input drives two pairs at half swing. half (gain -1/2) gives inn = vb - x/2 to the swapped pair,
and inv follows the tap (2 in + inn) / 3 = vb + x/2 and gives inp to the direct pair. The pairs see

    inp - inn = x + V_os,inv - V_os,half

An error of either buffer goes straight into the channel's input and is scaled by its weight, so an
output trim can't remove it. The rows in1_offset to in4_offset hold it to 6 mV (\|mean\| + 3 sigma,
referred to the input). Until attempt 3, inv inverted inn with gain -1, which gave
inp - inn = x - 3 V_os,half + 2 V_os,inv. The sections up to attempt 3 describe that drive.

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

Attempts 1 and 2: sizes within the inverting drive
--------------------------------------------------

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

Sizes of attempt 2
------------------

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

What was left after attempt 2
-----------------------------

At about 1.2 mV (half) and 1.6 mV (inv) sigma, the buffers give about 5 mV sigma at the input. The
row needs about 0.4 mV a buffer, four times less in sigma and so sixteen times the area, which this
loop can't carry at 12 uA. Reaching it needs either far more current in the first stage or a first
stage whose mirror and pair sit out of the fast path (for example a folded cascode with the Miller
cap at its cascode node), or a trim of each buffer.

The slower buffers also cost some peaking at ff_hot. They crossed over near 10 MHz instead of
17 MHz, and their phase added to the peak near 3 MHz: 1.30 dB against 1.08 dB with the first cut's
buffers. With the zero in each X loop (see the note on the X loop's zero) the two together give
0.87 dB at ff_hot, 0.06 dB at tt and 0 dB at ss_cold, where the bandwidth is 2.47 MHz
(``signoff sim signoff/camdcc.toml bw --corner C -j 1``, extracted array and conveyor).

Attempt 3: the tap drive
------------------------

Within the inverting drive the row asks for about 0.4 mV a buffer, and trials on that drive showed
where the loop runs out. With scratch copies of build/cells edited by hand (20 seeds, tt, mm_ok=0 on
one device group at a time) the 40/2 um pair alone gave 0.57 mV (half) and 0.71 mV (inv), and the
2/4 um mirror alone 1.22 and 1.05 mV. Degenerating the mirror with 50 kOhm (0.3 V) brought half to
1.13 mV and inv to 0.82 mV, 13.1 mV for inp - inn, at 49.6 deg at ff and 100 C. A 4/4 um mirror with
the same resistors left 11.2 mV at 43.9 deg, and a 10/2 um mirror with 150 kOhm left the loop with
no gain, because the 0.9 V drop lifts o1m until the pair leaves saturation.

The factor that the drive puts on the buffers is the larger lever. The inverting drive gives
sqrt(9 + 4) = 3.6 times a buffer's offset. We now make inp with a follower of a resistive tap
between the input and inn:

    tap = (2 in + inn) / 3 = vb + x/2 + V_os,half / 2
    inp = tap + V_os,inv
    inp - inn = x + V_os,inv - V_os,half

For equal buffers this is sqrt(2) = 1.4 times a buffer's offset. half and inv are the same
amplifier at the same operating point (both inputs and both outputs at vb when x = 0), so their
systematic offsets (o1m sits 0.45 V above o1) cancel instead of adding up. The change is one of
architecture. It has not had the design review that such a change calls for, and signoff/pending
lists that review.

The follower has no resistive divider in its loop, so its pair's gate capacitance costs it no
phase, and its loop has far more margin than half's. half keeps its divider, and its CI and CF grow
to 17 and 24 um squares so that the larger pair's gate on neg barely moves the loop's feedback
factor. Both amplifiers then take a 24 uA tail with the pair and mirror scaled at the same current
density. Their poles stay where they were, and each device's offset falls as 1/sqrt(I).

The tap needs care at high frequency. With 100 and 200 kOhm in 2 um units and caps in the ratio
2:1, the tap fell from 0.5 x to about 0.38 x above 3 MHz, because its own load (mostly M2's gate
and the resistors' substrate capacitance, about 0.33 pF) is not small against the caps. The tap
now uses 50 and 100 kOhm in 1 um wide units and CA = 2 CB + 0.33 pF (25 and 14 um squares). It then
stays within 1.5 % of x/2 up to 7 MHz (one-channel deck, tt).

Trials used benches/buf_trial.py on one channel with X held at vb, now with ``--cells DIR`` and an
inv that follows the tap. The netlists of the rows other than the last were scratch copies, not
committed. PM is the worst loop (always half at x = -0.5 V). The one-channel deck reads about 5 deg
below the macro's buf_loop bench at ff and 100 C. "spec" is \|mean\| + 3 sigma of inp - inn.

+-------+-----------+------------+-------------------+----------+-------------+--------------+-----------+
| tail  | pair W/L  | mirror W/L | other             | PM tt    | PM ff,      | sigma half,  | spec      |
|       | (um)      | (um)       |                   | (deg)    | 100 C (deg) | inv (mV)     | (seeds)   |
+=======+===========+============+===================+==========+=============+==============+===========+
| 12 uA | 40/2      | 2/4        | attempt 2's sizes | 57.1     | 48.4        | 1.58, 2.03   | 6.85 (20) |
+-------+-----------+------------+-------------------+----------+-------------+--------------+-----------+
| 12 uA | 80/2      | 2/4        |                   | 50.6     | 41.1        | 1.18, 1.55   | 5.23 (20) |
+-------+-----------+------------+-------------------+----------+-------------+--------------+-----------+
| 12 uA | 80/2      | 2/4        | mirror over       | 45.8     | 40.1        | 0.84, 0.63   | 2.91 (20) |
|       |           |            | 49 kOhm           |          |             |              |           |
+-------+-----------+------------+-------------------+----------+-------------+--------------+-----------+
| 12 uA | 80/2      | 2/4        | the same, CI, CF  | 55.7     | 56.0        | 0.88, 0.58   | 2.74 (10) |
|       |           |            | 17, 24 um         |          |             |              |           |
+-------+-----------+------------+-------------------+----------+-------------+--------------+-----------+
| 12 uA | 80/2      | 3/6        | CI, CF 17, 24 um  | 54.0     | 48.0        | 0.95, 1.16   | 3.91 (20) |
+-------+-----------+------------+-------------------+----------+-------------+--------------+-----------+
| 24 uA | 120/2     | 6/6        | CI, CF 17, 24 um  | 67.0     | 57.7        | 0.75, 0.95   | 3.15 (20) |
+-------+-----------+------------+-------------------+----------+-------------+--------------+-----------+
| 24 uA | 160/2     | 6/6        | CI, CF 17, 24 um  | 64.4     | 55.2        | 0.66, 0.85   | 2.81 (20) |
+-------+-----------+------------+-------------------+----------+-------------+--------------+-----------+
| 24 uA | 160/2     | 6/6        | the same, tap of  | 60.8     | 51.7        | 0.66, 0.57   | 2.86 (30) |
|       |           |            | 50/100 kOhm       |          |             |              |           |
+-------+-----------+------------+-------------------+----------+-------------+--------------+-----------+

The degenerated mirror (rows three and four) gives the least offset at 12 uA, but it can't be
kept. o1 sits at M6's V_GS, 0.50 V at ff and 100 C, and the 0.3 V drop leaves M4 out of saturation
there (V_DS - V_DSsat down to -0.23 V). Without it M4 keeps 0.06 V at that corner, as in attempt 2.
A 4/8 um mirror (not in the table) gave 43.8 deg at ff and 100 C, and the trial found no negative
feedback in the loop at ss and 0 C.

The last row is the design as committed (``python3 benches/buf_trial.py --seeds 30`` after
``make cells``): tail 24 uA (MT 24/2 um from the same 10 uA ib, so the bias block is unchanged),
pair 160/2 um, mirror 6/6 um, M6 and ML as before. half has CC 20 um and CI, CF 17 and 24 um; inv
has CC 28 um. The eight buffers take 8 x 12 uA more.

Figures of attempt 3 on the macro
---------------------------------

Every figure below comes from the schematic buffers with the extracted array and conveyor, and
from ``signoff sim signoff/camdcc.toml BENCH --corner C -j 2``. The offset runs are 30 fixed-seed
samples each, with the deck's ``rshunt`` (see the note on the offset bench in power-down).

+-------------------------------------------+-----------------------------------------+--------------+
| figure                                    | command                                 | result       |
+===========================================+=========================================+==============+
| in1..in4_offset, tt                       | offset --corner tt                      | 2.87, 3.55,  |
|                                           |                                         | 3.02, 2.17   |
|                                           |                                         | mV (sigma    |
|                                           |                                         | 0.71 to 1.12 |
|                                           |                                         | mV)          |
+-------------------------------------------+-----------------------------------------+--------------+
| out_offset, tt                            | the same run                            | 28.3 mV      |
+-------------------------------------------+-----------------------------------------+--------------+
| in1..in4_offset, ff_hot                   | offset --corner ff_hot                  | 3.00, 3.53,  |
|                                           |                                         | 3.07, 2.18   |
|                                           |                                         | mV (sigma    |
|                                           |                                         | 0.70 to 1.10 |
|                                           |                                         | mV)          |
+-------------------------------------------+-----------------------------------------+--------------+
| out_offset, ff_hot                        | the same run                            | 25.2 mV      |
+-------------------------------------------+-----------------------------------------+--------------+
| channel gain at w = 1 (offset bench)      | the same runs                           | 0.407 V/V at |
|                                           |                                         | tt, 0.277    |
|                                           |                                         | V/V at ff_hot|
+-------------------------------------------+-----------------------------------------+--------------+
| buf_pm, tt, 0 and 100 C                   | buf_loop --corner tt                    | 58.4, 62.0   |
|                                           |                                         | deg          |
+-------------------------------------------+-----------------------------------------+--------------+
| buf_pm, ff_hot, 0 and 100 C               | buf_loop --corner ff_hot --at           | 56.3, 59.8   |
|                                           | temp=0,100                              | deg          |
+-------------------------------------------+-----------------------------------------+--------------+
| buf_pm, ss_cold, 0 and 100 C              | buf_loop --corner ss_cold --at          | 60.0, 64.1   |
|                                           | temp=0,100                              | deg          |
+-------------------------------------------+-----------------------------------------+--------------+
| bw and peaking, ff_hot                    | bw --corner ff_hot                      | 3.62 MHz,    |
|                                           |                                         | 0.61 dB      |
+-------------------------------------------+-----------------------------------------+--------------+
| bw and peaking, ss_cold                   | bw --corner ss_cold                     | 2.28 MHz,    |
|                                           |                                         | 0 dB         |
+-------------------------------------------+-----------------------------------------+--------------+
| iact and ipd, tt                          | supply --corner tt                      | 0.954 mA,    |
|                                           |                                         | 0.22 uA      |
+-------------------------------------------+-----------------------------------------+--------------+
| ipd, ff_hot (iact is judged at tt only)   | supply --corner ff_hot -j 1             | 0.30 uA      |
|                                           |                                         | (iact 1.26   |
|                                           |                                         | mA)          |
+-------------------------------------------+-----------------------------------------+--------------+
| thd at tt, ss_cold, ff_hot                | thd --corner C (-j 1 at ss_cold and     | -48.8,       |
|                                           | ff_hot)                                 | -47.4,       |
|                                           |                                         | -50.1 dB     |
+-------------------------------------------+-----------------------------------------+--------------+
| wake at tt, ss_cold, ff_hot               | wake --corner C (-j 1 at ss_cold and    | 1.39, 1.50,  |
|                                           | ff_hot)                                 | 1.38 us      |
+-------------------------------------------+-----------------------------------------+--------------+
| wake_clamp, wake_ready at tt, ss_cold,    | the same runs                           | 5.1, 7.0,    |
| ff_hot                                    |                                         | 6.0 mV;      |
|                                           |                                         | 0.15, 0.25,  |
|                                           |                                         | 0.20 %       |
+-------------------------------------------+-----------------------------------------+--------------+
| function_tt (err_pct), vb_pin, x_common,  | mac --corner tt                         | 0.23 % FS,   |
| tt                                        |                                         | 0.024 uA,    |
|                                           |                                         | 0.10 mV      |
+-------------------------------------------+-----------------------------------------+--------------+

Before the rshunt option, the same two offset runs gave 2.2 to 3.6 mV at tt (29 samples, one stopped)
and 2.18 to 3.53 mV at ff_hot, so the option moves no figure by more than a few uV.

What is left
------------

The rows in1_offset to in4_offset are met at tt and ff_hot with about 2.5 mV to spare. The array and
conveyor still give their common 1.5 mV, and the buffers about 0.9 mV sigma. In each buffer the
mirror (about 0.46 mV) and the pair (about 0.36 mV) now weigh about the same, so a further step would
need both larger, which means more current again.

The tap drive has its costs. The input now sees about 66 kOhm to vb instead of 200 kOhm, so the
1 kOhm source takes 1.5 % of the gain (0.407 V/V at tt). The bandwidth at ss_cold fell from 2.47 to
2.28 MHz, against 2 MHz, while the peaking at ff_hot fell from 0.87 to 0.61 dB. The active current
grew by 96 uA to 0.954 mA at tt. Not run on this circuit yet: bw at tt, mac at ss_cold and ff_hot,
gainmm, xoff, headroom, tia_loop, xloop, startup, pair and the crossings. The design review of the
changed drive is open (signoff/pending).
