mdcc: common X current leaking into Z at high frequency
=======================================================

Symptom
-------

THD of one channel at full weight rose with frequency: -48.8 dB at 100 kHz, -41.0 dB at
300 kHz and -33.0 dB at 1 MHz at tt, nearly all of it HD2 (the datasheet's distortion figure,
``thd --corner tt --at f1=100k,300k,1meg``, extracted array and conveyor). HD2 grew by 20 dB a
decade, which points at a lag rather than at a curved transfer.

Cause
-----

Z is copy2 - copy1. Side 2 reaches z through the PMOS Z mirror (MZ1, MZ2 with their cascodes),
side 1 through the cascode MK1 alone. The mirror's gate node sees about 40 kOhm (RZ1 and 1/gm
of MZ1) and the gates of both mirror devices, a pole near 13 MHz, so side 2 lags side 1 by about
4.4 deg at 1 MHz. Equal currents into X1 and X2 then no longer cancel in z. The balanced pairs
put a common x^2 current into both X terminals (0.13 to 0.15 uA at 2f per uA of signal), and the
part of it that leaks through is the HD2 we saw.

We measure the leak with a bench on the conveyor alone (``benches/zleak.sp``): both level shifts,
2.7 pF on each X, z held at mid-rail, and an AC current into X1 and X2 together, then into X2
alone. The leak is the ratio of z's two responses. On the extracted conveyor at tt it was 1.81 %
at 200 kHz and 17.9 % at 2 MHz.

Fix
---

Both sides should reach z with the same lag. The cleanest form, the same mirror on both sides,
does not subtract: a mirror turns the current round, so at one output node the two sides must
pass through mirrors whose number differs by one. Side 1 through a PMOS mirror like MZ1, MZ2
needs an NMOS mirror after it, and the NMOS mirror's own pole is then the difference. So we gave
side 1 a lag of its own that follows the mirror's.

MC1's gate now reaches sink1 through RG1A and RG1B, two rppd of 2 x 180 um in series (about
46 kOhm), and MC1's gate capacitance behind them makes the lag. The mirror's pole is mostly RZ1
(30 kOhm of the 40) on two gate capacitances of the same oxide, so the lag and the mirror follow
the same sheet resistance and the same oxide over process, supply and temperature. The width is
that of RZ1, and the resistors are drawn beside RZ1 and RZ2 about the bank's centre. MC1 is not
in the X loop, so the loop, the operating point and every DC figure are as they were.

We chose the length on the schematic, from the phase of z's response to X1 against X2 at 1 MHz
(``zleak`` deck, tt, one segment of 2 um width):

========  ===============  ===============
length    phase at 1 MHz   leak at 2 MHz
========  ===============  ===============
none      4.44 deg         15.5 %
300 um    0.87 deg         2.9 %
340 um    0.32 deg         1.0 %
380 um    -0.25 deg        1.0 %
420 um    -0.83 deg        3.0 %
========  ===============  ===============

360 um (two segments of 180 um) is the middle. Three segments of the bank's 30 kOhm unit as
one in series with two in parallel came out 0.5 deg over-lagged at 1 MHz, because the parallel
pair has twice the body capacitance.

Results
-------

The leak, ``signoff sim signoff/mdcc.toml zleak --corner CORNER`` on the extracted conveyor
alone (row z_leak, at most 3 % at 2 MHz):

============  ==================  ==================
corner        200 kHz, before     2 MHz, before
              and now             and now
============  ==================  ==================
tt            1.81 %, 0.019 %     17.9 %, 1.67 %
ss_cold       1.90 %, 0.036 %     18.8 %, 1.99 %
ff_hot        1.82 %, 0.075 %     17.9 %, 1.52 %
============  ==================  ==================

The same deck, rerun by hand on the extracted netlist of the tt run with the kit's model
sections of each crossing (ss_hot, ff_cold, ff_hot_3v0, ss_cold_rc_fast, ff_hot_rc_slow and
sf at 3.6 V, 0 C), gave 1.36 to 2.09 % at 2 MHz against 16.2 to 20.6 % before. The two paths
agree in phase within 0.7 deg at 2 MHz everywhere, so the rppd lag follows the mirror over the
crossings of process, supply, temperature and resistor corner. With 30 mismatch samples at tt
(``signoff sim signoff/mdcc.toml zleak --corner tt --samples 30 -j 2``) the leak at 2 MHz spans 1.33 to 2.02 % (sigma
0.18 %).

What remains on the extracted conveyor is a difference in magnitude, side 1 about 1.5 % larger
at 2 MHz, growing as f squared. On the schematic it is 0.08 %. Part of it is side 1's X loop:
sink1 lost MC1's gate capacitance behind the lag, and on the extraction sink1 moves 1.5 % more
than sink2 at 2 MHz, against 0.6 % before the change. It gives HD2 near -54 dB at 1 MHz, below
HD3, so we left it.

THD of one channel at full weight, 1 Vpp, ``signoff sim signoff/camdcc.toml thd --corner
CORNER --samples 0``, extracted array and conveyor, the other blocks schematic. The deck runs at
100 kHz for the specification's row and at 1 MHz for the row thd_1meg (at most -40 dB at every
corner). The 1 MHz record now ends two periods after 5 us, at 7 us, and a record to 25 us gave
the same figures. Before is run H at 100 kHz and the same bench on the old conveyor at 1 MHz
(tt only).

========  ======================  ======================  ==============
corner    THD 100 kHz (HD2, HD3)  THD 1 MHz (HD2, HD3)    before (100 kHz,
                                                          1 MHz)
========  ======================  ======================  ==============
tt        -53.0 (-80.1, -53.0)    -45.9 (-54.1, -46.7)    -48.8, -33.0
ss_cold   -50.4 (-76.5, -50.4)    -46.0 (-53.4, -46.9)    -47.4
ff_hot    -57.8 (-80.5, -57.8)    -46.9 (-57.8, -47.3)    -50.1
========  ======================  ======================  ==============

With the input buffers' power-down switches (merged later) the same runs moved by 0.1 dB at
most. The 100 kHz figure is now HD3 alone, and the stretch row thd_stretch (-50 dB at tt) is met at
-53.0 dB. At 1 MHz HD3 limits, and it is the same as before the change (-46.5 dB at tt), so it
does not come from the Z path.

The crossings, ``signoff sim records/camdcc_records.toml thd --corner CROSSING --samples 0
--at f1=1meg``:

===================  ======================
crossing             THD 1 MHz (HD2, HD3)
===================  ======================
ss_hot               -48.5 (-59.7, -48.9)
ff_cold              -45.0 (-53.3, -45.8)
ff_hot_3v0           -46.9 (-57.0, -47.3)
ss_cold_rc_fast      -43.7 (-57.8, -43.8)
ff_hot_rc_slow       -48.5 (-53.2, -50.4)
===================  ======================

HD2 stays at -53 dB or below at every crossing. ss_cold_rc_fast has the least margin, and there
it is HD3 that sets THD.

The other rows of the signal path, extracted array and conveyor, one bench at a time:

==========================================  ==============  ==============  ==============
figure (run H, then now)                    tt              ss_cold         ff_hot
==========================================  ==============  ==============  ==============
``bw``, -3 dB into 2 pF                     2.93, 2.98 MHz  2.28, 2.32 MHz  3.62, 3.68 MHz
``peaking``                                 0.00, 0.01 dB   0, 0 dB         0.61, 0.68 dB
``x_pm``, worst of 0 and 100 C              72.0, 71.0 deg  76.1, 75.1 deg  67.4, 66.4 deg
``headroom``, worst of 0 and 100 C          134.9, 134.9    128.0, 128.0    114.9, 114.9 mV
``function_tt`` (``mac``)                   0.23, 0.23 %
==========================================  ==============  ==============  ==============

``mac`` ran at tt alone (gain 0.404 V/V, vb pin 0.024 uA, common X 0.10 mV). The common-mode leak
record is in "Common-mode leak into the weighted sum". ``signoff run signoff/mdcc.toml`` ends
SIGNOFF PASS on the redrawn conveyor, with the new row z_leak.
