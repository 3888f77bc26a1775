Weight pair: mobility residual and balanced drive
=================================================

Measurement
-----------

The pair bench drives one weight pair at full weight (gates at 3.0 V and 2.5 V, twelve units of
W = 3 um, L = 8 um in series for each device) through 1 kOhm, sweeps the input from 0.3 V to 1.3 V
with both drains held at 0.8 V, and takes the harmonics of the difference current for a 1 Vpp sine
about B. At the typical process (``signoff sim signoff/camdcc.toml pair --corner tt``, schematic):

======  =========  =========  ==============  ==============
temp    HD2        HD3        HD2, balanced   HD3, balanced
======  =========  =========  ==============  ==============
0 C     -29.1 dB   -39.2 dB   -57.2 dB        -39.1 dB
27 C    -28.6 dB   -40.9 dB   -58.4 dB        -40.8 dB
100 C   -28.3 dB   -45.2 dB   -61.2 dB        -45.1 dB
======  =========  =========  ==============  ==============

Cause
-----

The even terms of the two devices cancel only while both have the same mobility. In the hv device
the mobility falls with gate voltage, so the device at 3.0 V and the one at 2.5 V differ by a few
percent, and a term in w x^2 is left. It is independent of W, L and K, and at -28.5 dB it is far
from the -46 dB that the THD budget allows the pair.

Fix, first attempt
------------------

An inverting unity-gain buffer (cell inv) gave 2 V_B - V_in to a second pair whose gates are swapped,
so the w x^2 terms of the two pairs cancel and the signal doubles. The balanced HD2 fell below
-57 dB, but the odd terms were left alone: the pair's HD3 is -40.9 dB at 27 C and -39.1 dB at 0 C, and
in the mac bench at tt the cubic put the vectors at x = 0.25 V 1.17 % of FS off the best-fit line,
against the 1 % of function_tt.

Fix as built
------------

Each pair now sees half the swing. Cell half (gain -1/2, Rin = 200 kOhm, Rf = 100 kOhm) gives
V_B - x/2 to the swapped pair, and cell inv turns that into V_B + x/2 for the direct pair, so the two
add to x while the cubic on each device falls by 12 dB. R_F is 200 kOhm to keep G_fw near 0.4 V/V.
The pair bench's balanced channel at half swing has HD3 of -51.5 dB at 0 C, and function_tt is
0.34 % of FS at tt on the schematic. The pairs no longer sit on the input pin, which sees only the
200 kOhm of cell half.

Since attempt 3 on the channel offsets, inv follows the tap (2 in + inn) / 3 instead of inverting
inn (see the note on the input buffers' offset). The pairs are driven at the same half swing as
before, and the input pin now sees about 66 kOhm to vb through half and the tap.
