Crossings of the corners
========================

The three sign-off corners (tt, ss_cold, ff_hot) leave out crossings that the specification's
ranges allow. ``make crossings`` runs the short benches of every block (startup for the bias and
level shifters, mac for the array, conveyor and TIA together, bw, wake for the clamp and sequencer,
supply) once at each crossing, with the drawn array and conveyor extracted and the other blocks
as schematics, and the bias block alone in power-down at ff_hot. The loop benches are left out
because each takes minutes to tens of minutes while the macro's operating point still needs
ngspice's transient fallback.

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

Results so far
--------------

The crossings have not been run to the end yet. One attempt was started at the lowest CPU
priority beside a CI run that held all eight cores. Its benches were starved and hit their
wall-clock time-outs (mac, bw, wake and supply at ss_hot), which says nothing about the circuit,
and the attempt was stopped before the other crossings. The one bench that finished is below.

=================== ================ ======================= =========
crossing            bench            figure                  limit
=================== ================ ======================= =========
ss_hot, 100 C       startup          t_us = 0.229 us         <= 1 us
=================== ================ ======================= =========

The bias block alone in power-down (``bias_pd``) was run once at ff_hot on the first cut, before
the iref pin opened in power-down: 10.06 uA, the reference's 10 uA into the pin (the failure that
the review of the first cut found). It has not been run on the present bias block.
