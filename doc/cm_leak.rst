Common-mode leak into the weighted sum
======================================

Z subtracts whole side currents, so any gain mismatch between the conveyor's two sides turns the
current that both X terminals carry alike into output. The record below measures that leak on
vectors whose weighted sum is zero while the inputs' sum is not: w = (1, -1, 1, -1) with every
input at B, at +0.5 V and at -0.5 V (sum x = 0, +2 V and -2 V), followed by w = (1, 1, 1, 1)
with every input at +0.5 V for full scale. The leak is the odd part of the output's move,
(out(+2 V) - out(-2 V)) / 2, in % of that sample's full scale; the even part,
(out(+2 V) + out(-2 V)) / 2 - out(0), is printed beside it.

Command and view
----------------

``make cm-leak``, which runs ``signoff sim records/camdcc_records.toml cmleak --corner tt
--samples 30``: 30 fixed-seed mismatch samples at tt, 3.3 V, 27 C, the drawn array and conveyor
on their extracted netlists and the other blocks as schematics. Bench ``benches/cmleak.sp``,
measurement ``benches/post_cmleak.py``. The row ``cm_leak`` (stretch, outside CI) holds
\|mean\| + 3 sigma to the typical corner's function bar of 1 % FS.

Results
-------

Run on the conveyor with side 1's gate lag (RG1A, RG1B) and the input buffers' tap drive, with
``signoff sim records/camdcc_records.toml cmleak --corner tt --samples 30 -j 2 --out
build/records/cm_leak`` (the command of ``make cm-leak`` on two cores, 889 s on a shared machine):

============================== ==========================================
figure                         value (30 samples, tt)
============================== ==========================================
leak_pct, range                -0.125 to +0.108 % FS
leak_pct, sigma                0.082 % FS
leak_pct, abs(mean) + 3 sigma  0.264 % FS (met, limit 1 % FS)
even_pct, range                -0.126 to +0.100 % FS
full scale, range              0.805 to 0.812 V
============================== ==========================================

The gate lag carries no DC current, so it leaves the static side-to-side match as it was. The
samples are not those of the earlier record, since devices were added to the conveyor and the
buffers, and 30 samples give sigma to about 13 %.

The previous record, on the circuit with the bias block's resistor-fed cascode line, the resized
input buffers and the zero in each X loop but before the tap drive and the gate lag, gave
0.223 % FS (sigma 0.073 % FS). The same command gave 0.278 % FS on the circuit before those three
changes and 0.30 % FS on the first cut (40 uA a side, schematic conveyor, an ideal reference
current). With the balanced half-swing drive the X terminals carry little common-mode current,
so the leak stays well inside the function bar without a Z-ratio trim.
