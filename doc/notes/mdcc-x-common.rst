mdcc: common X voltage, second attempt
======================================

Symptom
-------

The project row on the common X voltage (X against the B source through 1 kOhm, at most 1 mV)
read 1.51 mV at ff_hot in the first cut, while tt (0.46 mV) and ss_cold (0.31 mV) passed.

Cause
-----

The replica M1 sets the gate line, and the followers copy its current density, so X tracks B
only while M1 and the followers see the same drain-source voltage. In the first cut the replica
drain was lifted by RSH, a fixed 0.4 V above the gate line, while the follower drains sit at
V_GS of the level shift plus V_GS of the sink plus the sink's degeneration drop. That sum follows
the thresholds, so at ff_hot the follower drains fell about 0.13 V below the replica drain and
channel-length modulation moved X by more than a millivolt.

What was done
-------------

We no longer try to make a fixed shift track two thresholds. Every follower now has an NMOS
cascode (MF1, MF2) between its drain and the level shift, and the replica has the same cascode
(MKR) as a diode on its drain. RSH now sits between the cascode line (cas, the replica's top) and
the gate line. The drains of M1, M2 and M5 all sit one cascode V_GS below the same line, at the
same current density, so their V_DS agree at every corner by construction, whatever the level
shift and the sink do. RSH only sets how large that V_DS is (about 0.3 V).

Figures
-------

Schematic with wire loads, ``signoff sim signoff/camdcc.toml mac --corner C --samples 0``,
figure ``xcm_mv`` (worst over the sixteen vectors):

======== ================= ==============
corner   first cut (RSH)   cascoded drains
======== ================= ==============
tt       0.46 mV           0.106 mV
ss_cold  0.31 mV           0.134 mV
ff_hot   1.51 mV           0.489 mV
======== ================= ==============

The row is met at the three corners.
