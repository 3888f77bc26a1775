Weight pair: mobility residual and balanced drive
=================================================

Measurement
-----------

The pair bench drives one weight pair at full weight (gates at 3.0 V and 2.5 V, twelve units of
W = 3 um, L = 8 um in series for each device) through 1 kOhm, sweeps the input from 0.3 V to 1.3 V
with both drains held at 0.8 V, and takes the harmonics of the difference current for a 1 Vpp sine
about B. At the typical process (``signoff sim signoff/camdcc.toml pair --corner tt``, schematic):

=========  ========  ========  ===============  ===============
 temp       HD2       HD3       HD2, balanced    HD3, balanced
=========  ========  ========  ===============  ===============
 0 C        -29.1 dB  -39.2 dB  -57.2 dB         -39.1 dB
 27 C       -28.6 dB  -40.9 dB  -58.4 dB         -40.8 dB
 100 C      -28.3 dB  -45.2 dB  -61.2 dB         -45.1 dB
=========  ========  ========  ===============  ===============

Cause
-----

The even terms of the two devices cancel only while both have the same mobility. In the hv device
the mobility falls with gate voltage, so the device at 3.0 V and the one at 2.5 V differ by a few
percent, and a term in w x^2 is left. It is independent of W, L and K, and at -28.5 dB it is far
from the -46 dB that the THD budget allows the pair.

Fix
---

Every input has balanced drive. An inverting unity-gain buffer (cell inv) gives 2 V_B - V_in to a
second pair whose gates are swapped, so the w x^2 terms of the two pairs cancel and the signal
doubles. The balanced HD2 is the source-impedance term of the shared input pin, below -57 dB.
R_F is halved to 100 kOhm to keep G_fw at 0.4 V/V.

Still open
----------

The balance leaves the odd terms alone. The pair's own HD3 is -40.9 dB at 27 C and -39.1 dB at
0 C on the typical process (-38.1 dB at slow and cold, from an earlier run of the same sweep with
the ss models), so the THD row of -40 dB at every corner is not met by this channel as drawn. The
cubic comes from the second-order dependence of mobility on the channel potential and scales with
the square of the swing on each device. Halving the swing on each pair (buffers of gain +1/2 and
-1/2 about B, so each pair sees x/2 and the two add to x) would bring HD3 near -50 dB at 0 C, for
four more buffers and about 150 uA.
