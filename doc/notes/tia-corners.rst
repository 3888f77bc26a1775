tia: cascode headroom at the corners, and the peaking of the signal path
=========================================================================

Cascodes out of saturation
--------------------------

Symptom
~~~~~~~

At ff_hot, 100 C the PMOS cascodes M5 and M6 were 0.23 V and 0.16 V into triode (V_DS - V_DSsat
from the model's own V_DSsat), and at every corner the summing mirror M7, M8 kept less than
25 mV. At tt, 27 C M8 was 4 mV into triode and M5 kept 41 mV.

Cause
~~~~~

Node a sits one V_SG of the output PMOS below vdd, so M4 and M6 share that V_SG. MOP was wide and
short (180/0.5 um), so its V_SG was small (0.68 V at ff_hot), while M3/M4 ran at 7 times the bias
diode's density (V_DSsat 0.33 V at ff_hot). vpc came from a 2/2 um diode whose V_SG does not follow
M6, so it left M4 0.55 V at ff_hot and M6 only 0.14 V. At the bottom, vnc came from a 2/2 um diode
as well and set the mirror's V_DS too low at every corner.

Fix
~~~

* M3, M4 70/1 um and their bias diodes 10/1 um: the same currents at half the density.
* M5, M6 40/0.5 um, M9, M10 60/0.5 um and M7, M8 20/1 um for smaller V_DSsat.
* MOP 120/1 um and MON 60/1 um with their translinear diodes MPR1 8/1 um and MNR1 4/1 um. The
  longer channel raises both output V_GS, and the quiescent current falls from 173 to 160 uA.
* vpc and vnc now come from diodes at the cascodes' own channel length (MPV 0.6/0.5 um, MNV
  0.35/0.55 um), so each tracks its cascode's V_GS over process and temperature.

The least margin of the TIA at rest is now 128 mV (M7, M8 at ss_cold, 0 C) and 135 mV (M9 at
ff_hot, 100 C). These come from operating points of the bias and TIA alone (schematic, tt,
ss_cold and ff_hot at 0, 27 and 100 C), and every device that must saturate keeps more than
120 mV in all of them.

Peaking of the response
-----------------------

Symptom
~~~~~~~

The bw sweep peaked by 3.0 dB near 4 MHz at tt (2.5 dB at ss_cold, 3.4 dB at ff_hot) and the
output overshot its step by 18 to 27 % at clamp release.

Cause
~~~~~

A zero-volt probe between mdcc's Z output and the summing node splits the response into the
conveyor's current and the TIA's transimpedance (tt, 27 C, schematic, C_F 0.125 pF). The Z
current alone peaks by 1.9 dB at 3.2 MHz, while the buffers' outputs are flat to beyond 20 MHz
and the X1 - X2 voltage rises by 26 dB up to 6.7 MHz. So the X loop brings its own 2 dB. The
TIA's transimpedance then peaks by another 1.8 dB at 5.6 MHz, and the two add up to 3.1 dB at
4 MHz. At ff_hot, 100 C the Z current peaks by 2.3 dB at 3.0 MHz.

Fix
~~~

C_F went from 0.125 to 0.375 pF (15.8 um square), which moves the R_F C_F pole to about 2.1 MHz
and holds the TIA's response down over the X loop's peak. The X loop's own peaking is left to the
conveyor's compensation. The bw bench now prints ``peaking_db``, which the project's ``peaking``
row holds to 1 dB at every corner.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - C_F
     - tt, 27 C
     - ss_cold, 0 C
     - ff_hot, 100 C
   * - 0.125 pF (before)
     - 3.08 dB, 7.9 MHz
     - 2.5 dB, 6.7 MHz
     - 3.4 dB, 8.8 MHz
   * - 0.254 pF
     - 0.94 dB, 5.3 MHz
     - 0.43 dB, 4.5 MHz
     - 1.73 dB, 6.3 MHz
   * - 0.375 pF (as built)
     - 0.08 dB, 3.8 MHz
     - 0 dB, 3.0 MHz
     - 0.69 dB, 4.6 MHz

Each entry gives peaking and -3 dB bandwidth. The 0.125 pF row is the first cut's run A; the
0.254 pF row comes from the probe deck and the last row from ``signoff sim`` of the bw bench, all
on the schematic (the last with the extracted array). If the X loop is made flat, C_F can come
back down and return the bandwidth.
