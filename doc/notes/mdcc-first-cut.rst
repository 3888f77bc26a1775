mdcc: replica current and the common X voltage
==============================================

Symptom
-------

In the first operating point of the conveyor at tt, both X terminals sat 2.96 mV below b with
no array current, and the b pin carried 0.45 uA. The common X voltage must stay within 1 mV of
b through the 1 kOhm source.

Cause
-----

The replica M1 does not run as a plain diode. Its drain is lifted by RSH to the level of the
follower drains, so that M1 and the followers see the same drain voltage (the hv devices move
by about 2.4 mV of Vgs for 0.36 V of Vds). The current through RSH was taken to vss by an NMOS
sink whose drain sat on the gate line at 1.73 V, while its bias diode sat at 0.79 V. Channel-length
modulation made that sink draw about 0.45 uA too much, so M1 ran 4.5 % below the followers'
current density and the gate line, and with it both X terminals, dropped by about 3 mV.

Fix
---

A copy of M1 (MKS, diode-connected, same size and current) is placed between the gate line and
the shift sink MNS. It drops one replica Vgs, so the drain of MNS sits at V(b), matched to the
NMOS bias diode and to the b return sink MNR. With it the common X offset is -0.28 mV and the
b pin carries 0.07 uA at tt.

Open
----

RSH gives a fixed shift, while the follower drain level tracks the thresholds of the sink and
the level shift. The offset therefore returns at the process corners: +0.34 mV at ss_cold and
-1.28 mV at ff_hot, where the follower drain is 0.13 V below the replica drain. A shift element
that tracks the threshold is still needed.

The second cut cascodes the follower and replica drains instead (see "mdcc: common X voltage,
second attempt").
