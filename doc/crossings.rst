Crossings of the corners
========================

The three sign-off corners (tt, ss_cold, ff_hot) leave out crossings that the specification's
ranges allow. ``make crossings`` runs the short benches of every block (startup for the bias and
level shifters, mac for the array, conveyor and TIA together, bw, wake for the clamp and sequencer,
supply) once at each crossing, with the drawn array and conveyor extracted and the other blocks
as schematics, and the bias block alone in power-down at ff_hot. The loop benches are left out;
they run at the three sign-off corners, cold and hot, in CI.

Crossings and how they are run
------------------------------

=================== ========= ======= ====== ======= ============== ==================================
name                process   vdd     temp   vddl    res, cap       why
=================== ========= ======= ====== ======= ============== ==================================
ss_hot              ss        3.0 V   100 C  1.08 V  wcs            slow and hot
ff_cold             ff        3.6 V   0 C    1.32 V  bcs            fast and cold, largest X current
ff_hot_3v0          ff        3.0 V   100 C  1.08 V  bcs            fast and hot at low supply
ls_cold             sf        3.6 V   0 C    1.08 V  typical        level shifter's hardest pull-down
ss_cold_rc_fast     ss        3.0 V   0 C    1.08 V  bcs            passives against slow transistors
ff_hot_rc_slow      ff        3.6 V   100 C  1.32 V  wcs            passives against fast transistors
=================== ========= ======= ====== ======= ============== ==================================

Each line runs ``signoff sim records/camdcc_records.toml startup mac bw wake supply --corner NAME
--at temp=T --samples 0``, and the bias block alone runs ``signoff sim records/camdcc_records.toml
bias_pd --corner ff_hot``. The corners are defined in ``records/camdcc_records.toml``.

Results
-------

Run with ``make crossings`` on 2026-12-24, on the circuit with the bias block's resistor-fed
cascode line, the resized input buffers and the zero in each X loop. Every figure is from that
run except the last column, which is the wake bench again after the fix below (``signoff sim
records/camdcc_records.toml wake --corner NAME --at temp=T``).

================= ======= ====== ====== ======= ====== ====== ====== ====== ===========
crossing          startup mac    bw     peaking iact   ipd    wake   ready  ready, fix
                  (us)    (% FS) (MHz)  (dB)    (mA)   (uA)   (us)   (%)    (%)
================= ======= ====== ====== ======= ====== ====== ====== ====== ===========
ss_hot, 100 C     0.182   0.44   2.53   0.15    0.876  0.082  1.63   2.06   0.64
ff_cold, 0 C      0.204   0.48   4.11   0.18    0.932  0.090  1.32   0.16   0.06
ff_hot_3v0, 100 C 0.182   0.69   3.96   0.88    1.105  0.108  1.37   0.20   0.21
ls_cold, 0 C      0.246   0.48   failed failed  0.835  0.077  1.33   0.31   0.11
ss_cold_rc_fast   0.202   0.50   4.04   0.44    0.928  0.082  1.30   0.25   0.09
ff_hot_rc_slow    0.237   0.53   2.56   0.02    0.880  0.100  1.53   1.06   0.41
================= ======= ====== ====== ======= ====== ====== ====== ====== ===========

Limits: startup 1 us, mac 2 % FS, bw at least 2 MHz, peaking 1 dB, iact 1.2 mA (typical), ipd
2 uA, wake 2 us, ready 1 %. The other rows of those benches (wake_clamp at most 9.97 mV, vb_pin at
most 0.118 uA, x_common at most 0.52 mV) were met at every crossing.

Two cases missed:

* ready. At ss_hot and ff_hot_rc_slow the output was 2.06 % and 1.06 % from its final value when
  ready rose, because the output takes about 0.55 us after clamp release to reach 1 % there and
  the sequencer's SETTLE state lasted 0.5 us. SETTLE then went to seven cycles (see the note on
  ready after clamp release); the last column shows every crossing within 1 % with it, and the
  sign-off corners keep the ``wake_ready`` row. The slow settling was the conveyor's late start,
  since fixed in the bias block, and SETTLE is now six cycles (see below).
* ls_cold (sf, 3.6 V, 0 C). The bw bench found no operating point: dynamic and true gmin
  stepping, source stepping and the transient fallback all failed. The mac, wake, startup and
  supply benches, which start from a power-on transient, worked. A copy of the bw deck with the
  TIA replaced by an ideal amplifier converged by dynamic gmin stepping, so the TIA's operating
  point at that crossing is the open case. It was found later in cell clamp (see below).

Three further attempts at the ls_cold operating point were made on copies of the bw deck as
signoff wrote it (``signoff sim records/camdcc_records.toml bw --corner ls_cold --at temp=0``,
run folder spec/bw/ls_cold_temp_0.0), each run alone with ngspice:

#. A power-on transient of the same deck (``tran 10n 20u uic``) settles normally: at 19.9 us the
   TIA's summing node is within 20 uV of vmid and every TIA node sits at a sensible bias. Those
   node voltages given as ``.nodeset`` on all sixteen TIA nodes did not help; dynamic and true
   gmin stepping, source stepping and the transient operating point failed as before.
#. ``.option itl1=1000 gminsteps=100 srcsteps=100`` with the same nodesets: spice3 gmin stepping
   and source stepping failed, and the transient operating point stopped with "timestep too
   small".
#. ``.optran 0 0 0 10n 20u 5u`` (a 5 us supply ramp over a 20 us transient operating point) with
   the nodesets: no result within 15 minutes.

The macro works at this crossing in every bench that starts from a power-on transient, so what
stays open is ngspice's DC solution of the TIA there, not the circuit.

After the bias block's kick and the clamp's island tie
------------------------------------------------------

Two changes followed: the bias block starts the conveyor's bias with a kick at enable (see the
note on the conveyor's late start), and cell clamp ties its precharge island to vss while the
precharge is off (see the note on the floating clamp island). The island, held only by leakage at
0 C, was what kept the bw bench from an operating point at ls_cold. The benches of ``make
crossings`` were run again at ls_cold, one at a time, with
``signoff sim records/camdcc_records.toml BENCH --corner ls_cold --at temp=0 --samples 0``, and the
wake bench at ss_hot and ff_hot_rc_slow with ``--at temp=100``, on the circuit with SETTLE at six
cycles (leaf schematics with the drawn array and conveyor extracted).

================= ======= ====== ====== ======= ====== ====== ====== ====== ====== ======= =========
crossing          startup mac    bw     peaking iact   ipd    wake   ready  X - B  X1 - X2 overshoot
                  (us)    (% FS) (MHz)  (dB)    (mA)   (uA)   (us)   (%)    (mV)   (mV)    (%)
================= ======= ====== ====== ======= ====== ====== ====== ====== ====== ======= =========
ls_cold, 0 C      0.246   0.30   2.92   0       0.927  0.194  1.29   0.008  0.04   0.021   0.000
ss_hot, 100 C                                                 1.35   0.086  0.14   0.062   0.09
ff_hot_rc_slow                                                1.37   0.005  0.44   0.025   0.01
================= ======= ====== ====== ======= ====== ====== ====== ====== ====== ======= =========

The bw bench now finds its operating point at ls_cold by dynamic gmin stepping and meets its rows
there. The same bench on the earlier circuit with only the island tie added gave 2.92 MHz as well,
so the tie alone is the fix. Every other row of those benches held at ls_cold (wake_clamp 2.22 mV,
vb_pin 0.020 uA, x_common 0.073 mV). At the other crossings only the wake bench was run again.

The bias block alone in power-down (``bias_pd``, ff_hot) drew 0.0027 uA from vdd and the
reference together. Its first attempt in this run stopped with "timestep too small" at the level
shifter's latch in the power-on transient; the bench now loads the enable and clamp lines with
the switch-gate capacitance that the macro gives them, as the startup bench does.
