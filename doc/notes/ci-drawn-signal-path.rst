CI with the signal path drawn
=============================

With tia, half, inv and lshift drawn, the macro's benches run on six extracted leaves. The first
clean-clone CI of that circuit (run L, from a folder with capital letters, 2026-12-25, commit
5d6fd35) ended SIGNOFF FAIL for camdcc and took 32.9 minutes. The six drawn blocks passed in their
own configurations. Three things went wrong, and each is mended as below. The next clean-clone CI
(run M, commit 67266b8) ended SIGNOFF PASS everywhere, but ``make test`` took 30.6 minutes and
3.24 hours of CPU, so the benches were shortened again (the last section).

Supply bench at ff_hot
----------------------

Symptom
   ipd gave no value at ff_hot: "Timestep too small" at 2.0025 us, trouble with node iref, just
   after en rises.

Cause
   The iref net, like en and clamp, had no wire load in the top level, so only junctions held it.
   In power-down the reference's mirror pulls it towards vdd, and at enable the bias block's diode
   takes it down within a step. The extracted leaves changed the circuit's matrix enough for that
   step to fail at ff_hot.

Fix
   The top level gives iref, en and clamp their estimated wire loads (routed length at 0.1 fF/um
   plus 10 fF a schematic pin, as every other net). ``signoff sim signoff/camdcc.toml supply
   --corner ff_hot`` then gave ipd 0.040 uA.

The model fault on a drawn TIA
------------------------------

Symptom
   fault_model was not caught: model_pole passed at every corner with C_F doubled.

Cause
   The patch doubled C_F in the TIA's schematic, and the macro now simulates the TIA's layout, so
   the patched circuit was never simulated.

Fix
   The patch now draws C_F 22.4 um square in layout/tia.tcl, and the fault builds the layout. On a
   patched copy, the model bench at tt fitted a pole of 1.36 MHz against the 2 MHz row.

Time
----

Symptom
   camdcc took 32.9 minutes: 23.9 in its rows on seven jobs and 9.0 in the planted faults, which
   signoff runs one after another. The rows' benches took about 9,900 s of simulation in all,
   nearly twice run I's, because every leaf of the signal path now brings its extracted
   capacitances. The mac bench was the longest (about 500 s a corner), and no_b_return reruns it.

Fix
   The mac bench holds each vector 1 us instead of 2 us and reads it 0.85 to 0.95 us after its
   edge. At tt it gave err_pct 0.2278 % against 0.2266 % with 2 us holds, the same gain (0.40483)
   and full scale (0.809 V), and took 353 s against 487 s on the same busy machine. camdcc now
   runs on every core, with the drawn blocks beside it at one job for their three minutes, instead
   of leaving one core to the blocks for the whole run.

Time, again
-----------

Symptom
   Run M took 30.6 minutes and 3.24 hours of CPU. camdcc's rows took 23.3 minutes on eight jobs
   (about 11,000 s of simulation, each job slower than on seven) and its faults 6.8 minutes, of
   which no_b_return's rerun of the mac bench at tt took 408 s while the other cores stood idle.

Cause
   The loop benches swept 142 points from 1 Hz to 3 GHz four or eight times a case, about 48 s a
   sweep on the extracted macro, and the transients were held to a 5 ns step (2 ns for wake)
   where nothing moves. The fault ran the longest bench of all.

Fix
   - Loop sweeps take 10 points a decade from 1 Hz to 1 GHz (91 points). At tt tia_loop read 60.20
     and 58.53 deg at 0 and 100 C against 60.39 and 58.62 deg with the old sweep. A start at
     100 Hz was tried and refused by the phase-margin measure: the clamped TIA's loop does not yet
     show negative feedback there.
   - mac, supply and wake keep their print steps and take at most 20, 20 and 10 ns a step. At tt
     mac gave err_pct 0.22764 % against 0.22776 % in 346 s against 394 s, supply ipd 0.01538
     against 0.01548 uA (iact the same) in 97 s against 167 s, and wake 1.2874 against 1.2857 us
     in 183 s against 225 s, each pair run side by side on the same machine.
   - The bw bench also prints the vb pin's current at its operating point, held by a new own row
     (vb_rest, at most 0.5 uA as vb_pin), and no_b_return must now fail that row: 10.0 uA at tt on
     a patched copy, against 0.024 uA (tt) and 0.111 uA (ff_hot) on the circuit as drawn.

CPU time
--------

Symptom
   Run N (commit 54c2ca2) ended SIGNOFF PASS everywhere in 27.7 minutes, but with 3.39 hours of CPU.
   The shorter loop sweeps had not made the loop benches faster: a sweep of 91 points took as long
   as one of 142.

Cause
   Every AC sweep solves its own operating point from the nodesets of the loop's operating-point
   deck. On the extracted macro the direct iteration from those nodesets failed every time, and
   ngspice then fell back to gmin stepping. One buf_loop sweep at tt took 59 s, of which the AC
   points themselves took a few seconds.

Fix
   The sweep decks skip the direct iteration (noopiter) as the operating-point deck already does.
   The same sweep then took 26 s and gave the same response (largest difference 7e-10 over the
   record).

Run O (commit 5ffddda) ended SIGNOFF PASS everywhere with run N's figures to the last digit, the loop
margins included. Its time, 31.6 minutes and 3.44 hours of CPU, is no measure: two
``make figures`` runs and Magic shared the machine for its first 25 minutes, and every bench ran slower
(xoff 2,769 s against 2,032 s in run N). buf_loop alone still fell from 1,815 to 1,630 s. The CPU
time stays over the 3-hour budget (run N: 3.39 hours), and the mismatch operating points, about 180
samples of 15 to 25 s under gmin stepping, are the next lever.
