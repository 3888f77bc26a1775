mdcc: peaking at ff_hot and the X loop's zero
=============================================

Symptom
-------

With C_F at 0.375 pF (see "tia: cascode headroom at the corners, and the peaking of the signal
path"), the ``peaking`` row still read 1.08 dB at ff_hot on the extracted array and conveyor,
against 1 dB. The X loop had 58 deg of phase margin there and the TIA 66 deg, so neither loop
looked marginal on its own.

Cause
-----

We split the response of the ``bw`` bench with zero-volt sources in the top level: one between
the array and each X terminal, one between Z and the summing node. A second run held both X
terminals of the array at 0.8 V from ideal sources, and a third drove the conveyor alone with an
AC current into X1 and out of X2, the inputs quiet. Each is the deck that ``signoff sim
signoff/camdcc.toml bw --corner CORNER -j 1 --out DIR`` writes (``run.sp``), edited by hand, on
the extracted array and conveyor.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Peak over the low-frequency value
     - tt, 27 C
     - ss_cold, 0 C
     - ff_hot, 100 C
   * - array current into ideal X
     - 1.97 dB, 3.4 MHz
     - 1.84 dB, 3.4 MHz
     - 2.15 dB, 3.0 MHz
   * - Z current, conveyor alone on an ideal current
     - 0.13 dB
     - 0.02 dB
     - 0.38 dB
   * - Z current in the macro
     - 1.74 dB
     - 1.22 dB
     - 2.50 dB
   * - output (``bw`` bench)
     - 0.17 dB
     - 0 dB
     - 1.08 dB

So most of the peak comes from the array, not from a loop. Each device of a pair is an RC line,
the channel resistance of 12 units of 3 x 8 um in series along the gate capacitance. The two
devices of a pair have the same capacitance but different resistance (gates at 3.0 and 2.5 V at
full weight), and the one with the higher resistance loses its current first as the frequency
rises. The difference, which is the signal, therefore rises by about 2 dB near 3 MHz before it
falls, at every corner. The X terminal is low enough in impedance (under 5 kOhm up to 10 MHz)
that the conveyor passes this rise on. At ff_hot the X loop adds 0.4 dB of its own and the TIA,
whose R_F C_F pole is fastest there (3.6 MHz against 2.2 MHz at ss_cold), cuts the least of it.
The earlier note put the whole Z current peak on the X loop. The third run shows that the loop
alone gives 0.4 dB at most.

Fix
---

The array's rise belongs to the weighting itself, so we shape the conveyor against it. A 30 kOhm
rppd (RCC1, RCC2, the bank's unit resistor) now sits between each compensation cap's bottom
plate and vss, which puts a zero near 11 MHz in each X loop. The phase lead removes the loop's own
peak, and the loop's closed-loop response now falls off smoothly over the array's rise. Because
gm of the degenerated sink (about 30 uS) times 30 kOhm stays below one, the loop gain keeps
falling above the zero. The resistors stand outside the bank's dummies and take one more metal4
track each (comp1, comp2).

A larger cap does the same job at a higher cost in bandwidth at ss_cold, where the array's rise
is what holds the -3 dB point above the TIA's pole. Both were tried on the probe deck with the
extracted conveyor of the time, with the cap's size or the resistor edited into its netlist:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Change
     - ff_hot peaking
     - ff_hot bandwidth
     - ss_cold bandwidth
   * - none
     - 1.08 dB
     - 4.03 MHz
     - 2.67 MHz
   * - CC 20 x 20 um
     - 0.93 dB
     - 3.71 MHz
     - 2.42 MHz
   * - CC 22 x 22 um
     - 0.74 dB
     - 3.40 MHz
     - 2.18 MHz
   * - CC 24 x 24 um
     - 0.55 dB
     - 3.11 MHz
     - 1.96 MHz
   * - 10 kOhm zero resistor
     - 0.93 dB
     - 3.88 MHz
     - 2.53 MHz
   * - 20 kOhm
     - 0.80 dB
     - 3.75 MHz
     - 2.42 MHz
   * - 30 kOhm
     - 0.70 dB
     - 3.66 MHz
     - 2.33 MHz
   * - 40 kOhm
     - 0.60 dB
     - 3.59 MHz
     - 2.26 MHz

30 kOhm leaves about the same margin on both rows (0.3 dB and 0.3 MHz). If more bandwidth is
needed at ss_cold, C_F is the next thing to trade, since the conveyor no longer peaks.

Results
-------

Extracted array and conveyor (``signoff sim signoff/camdcc.toml BENCH --corner CORNER``, with
``--at temp=0,100`` for the loop benches), the other blocks schematic:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure (before, then now)
     - tt
     - ss_cold
     - ff_hot
   * - ``peaking``, ``bw`` bench
     - 0.17, 0.02 dB
     - 0, 0 dB
     - 1.08, 0.71 dB
   * - ``bw``, -3 dB into 2 pF
     - 3.36, 2.99 MHz
     - 2.67, 2.32 MHz
     - 4.03, 3.70 MHz
   * - ``x_pm``, ``xloop`` bench, worst of 0 and 100 C
     - 61.4, 72.0 deg
     - 64.4, 76.1 deg
     - 57.9, 67.4 deg
   * - ``tia_pm``, ``tia_loop`` bench, worst of 0 and 100 C
     -
     -
     - 65.7, 65.7 deg
   * - Z current in the macro, probe deck
     - 1.74, 1.00 dB
     - 1.22, 0.52 dB
     - 2.50, 1.81 dB
   * - Z current, conveyor alone, probe deck
     - 0.13, 0 dB
     - 0.02, 0 dB
     - 0.38, 0.04 dB

The ``bw`` and loop benches were run at ff_hot, tt and ss_cold; ``tia_loop`` only at ff_hot,
where the conveyor's output changed the most. The earlier x_pm figures are run C of the README.
The resistors carry no DC current, so every operating point, and with it headroom and
x_common, is the same as before. THD at ff_hot is -49.7 dB (``thd --corner ff_hot --samples 0``,
-49.8 dB in run C), and xoff at ff_hot is 2.08 mV (``xoff --corner ff_hot``, 30 samples,
1.85 mV in run C), both within their limits.

``signoff run signoff/mdcc.toml`` ends SIGNOFF PASS with the two resistors drawn (DRC, LVS,
x_track and the rule script).
