mdcc: Z mirror pole and HD2
===========================

Symptom
-------

After the standing current of the conveyor came down to 10 uA a side, the ``thd`` bench (1 Vpp
at 100 kHz on channel 1, full weight) gave HD2 of -33.7 dB at tt and -33.5 dB at ss_cold on the
schematic, against -50.4 dB and -48.5 dB before. A slow DC ramp of the same input on the same
netlist fitted a second-order term of only -81 dB, so the distortion was not in the static
transfer.

Cause
-----

Each X carries a common x^2 current from the balanced pairs, the same on both sides, which
Z = copy2 - copy1 cancels. Side 2 reaches Z through the PMOS mirror and side 1 does not. The
mirror's gate node sees about 35 kOhm (1/gm plus the 30 kOhm degeneration) and the gates of two
80/6 um devices, so its pole sat near 3 MHz. At 200 kHz the lag of side 2 was enough that the two
common x^2 currents no longer cancelled, and their difference came out as HD2. The first cut ran
its mirror at 40 uA with 2 um gates and never showed it.

Fix
---

MZ1 and MZ2 went to W/L = 24/2 um in two fingers, the same W/L (so the same V_DSsat and margins)
with a tenth of the gate area. A first step to 40/3 um gave -45.0 dB at tt, the second -51.6 dB
HD2 and -49.2 dB THD at tt (``signoff sim signoff/camdcc.toml thd --corner tt --samples 0``,
schematic), and at ss_cold THD is -47.7 dB. The smaller mirror has more threshold mismatch, which the 0.3 V of degeneration
keeps small next to the copies.
