camdcc: four-input analog weighted sum
======================================

camdcc is an analog hard macro for the multiply-accumulate column of an inference accelerator, on
IHP SG13G2 with the thick-oxide (sg13_hv) devices. It forms the weighted sum of four input
voltages, each weight being the gate-voltage difference of a pair of NMOS transistors held in
the ohmic region:

    V_out = V_mid + V_os + G sum_i w_i x_i + a3 (sum_i w_i x_i)^3

with x_i = V(in_i) - V(vb) between -0.5 and +0.5 V, w_i = (V(wp_i) - V(wn_i)) / 0.5 V between -1
and +1, and V_mid = vdd / 2. Full scale (FS) is the output's move from zero to four full weights
with every input at +0.5 V, 0.82 V at the typical corner. A modified differential current
conveyor holds both drains of every pair at terminal B, so each pair's difference current is
proportional to w_i x_i, and a transimpedance amplifier turns the sum into the output voltage.
Each input drives two pairs in antiphase at half swing, which cancels the pairs' even-order
terms: a half-gain inverting buffer gives B - x/2 to the pair with swapped gates, and a follower
of the tap (2 in + inn) / 3 gives B + x/2 to the direct pair. A wake-up sequencer (camdcc_seq, SystemVerilog on sg13g2_stdcell) brings the macro out of
power-down and asserts ready once the output is valid.

Block diagram
-------------

::

    in_i --1k--> half_i --- inn_i --+----------------------------+
       |                            |                            |
       +--50k-- tap --100k----------+                            |
                 +--> inv_i (follower) -- inp_i                  |
                                 |   |                           |
    wp_i, wn_i ------------> array: 4 channels x 2 pairs --x1,x2--> mdcc --z--> tia --+--> out
                                                          vb --> (X, B, Z)     |       |
    iref --> bias (beta multiplier, start-up, power-down) ---------------------+ clamp-+
    en, clamp --> level shifters (1.2 V to vdd)
    clk, rst_n, pd --> camdcc_seq --> en, clamp, ready

.. figure:: figures/mdcc-schematic.png

   The conveyor (cells/mdcc.sch): replica, cascoded NMOS X followers in flipped-voltage-follower
   loops, degenerated sinks and the Z mirror.

.. figure:: figures/tia-schematic.png

   The transimpedance amplifier (cells/tia.sch): folded-cascode input, floating class-AB
   control, rail-to-rail output, R_F = 200 kOhm.

Pins
----

The power-down column is the largest current into the pin over the three sign-off corners with
en = 0 and clamp = 1, every input at 0.3 or 1.3 V and every weight gate at 2.5 or 3.0 V (20
states, ``make pin-currents``, records/pin_currents.txt; schematic with the array and conveyor
extracted). Positive current flows into the pin.

======== ========== =========================== ===================================== ==============
pin      direction  level                       function                              power-down
======== ========== =========================== ===================================== ==============
vdd      supply     3.0 to 3.6 V                analog supply                         19.9 nA
vss      supply     0 V                         ground                                -21.4 nA
vddl     supply     1.08 to 1.32 V              logic side of the level shifters      0.09 nA
in1..4   analog in  0.3 to 1.3 V                inputs, 0.8 V +- 0.5 V about vb       -0.12 nA
wp1..4   analog in  2.5 to 3.0 V                weight gates, direct pair             0.15 nA
wn1..4   analog in  2.5 to 3.0 V                weight gates, swapped pair            0.15 nA
vb       analog in  0.8 V                       terminal B, the input reference       -0.16 nA
iref     current in 10 uA into the pin          reference current                     0.08 nA
en       logic in   0 or vddl                   1 biases the macro                    < 0.01 nA
clamp    logic in   0 or vddl                   1 holds out at mid-rail               < 0.01 nA
out      analog out vmid +- FS, into 2 pF       output; at vss in power-down          -54 pA
======== ========== =========================== ===================================== ==============

In operation each input sees the 200 kOhm input resistor of its half-gain buffer and the 150 kOhm
tap of its follower, about 66 kOhm to vb in all. In power-down a switch opens each of these paths
at a point that sits at vb in operation (half's summing node, the midpoint of the follower's tap
string), so the inputs draw only leakage, even when they sit at different levels and the weight
pairs conduct between the buffers' outputs and the shared X nodes. The iref pin is open in power-down and draws no reference current.

Operating conditions
--------------------

=========================== ====================== ==============================================
condition                   range                  note
=========================== ====================== ==============================================
vdd                         3.0 to 3.6 V
vddl                        1.2 V +- 10 %          sequencer and level shifters' inputs
temperature                 0 to 100 C             junction
input source                1 kOhm, real edges     every input, vb and weight gate in the benches
reference                   10 uA into iref        from a PMOS mirror on vdd
clock                       10 MHz                 camdcc_seq
load                        2 pF                   on out
=========================== ====================== ==============================================

Electrical characteristics
--------------------------

Corners: tt (3.3 V, 27 C), ss_cold (slow, 3.0 V, 0 C, passives worst case) and ff_hot (fast,
3.6 V, 100 C, passives best case); min and max are over these three, and rows with "0/100 C"
also run each corner at both ends of the temperature range. "Extracted" means the array, the
conveyor, the input buffers, the X level shifts and the TIA as drawn and extracted (capacitance
only), with the bias block, the clamp and the level shifters as leaf schematics with junction
areas and the estimated wire loads between blocks, which is how the macro is simulated in
sign-off. Run O is the sign-off run ``signoff run signoff/camdcc.toml`` of a clean-clone CI on
the circuit as committed (2026-12-25, commit 5ffddda, from a folder whose path has capital
letters); "model" rows are its model bench; "record" is a make target outside CI, made on an
earlier circuit where its row says so.

========================================== ========= ========= =============== =============== ========= ============
characteristic                             limit     min       typ (tt)        max             view      run
========================================== ========= ========= =============== =============== ========= ============
gain G per unit weight                     (none)    0.282 V/V 0.414 V/V       0.491 V/V       extracted run O, model
full scale FS                              (none)    0.552 V   0.809 V         0.959 V         extracted run O, model
weighted-sum error, best-fit line          <= 2 % FS 0.13 %    0.23 %          0.32 %          extracted run O
weighted-sum error at tt                   <= 1 % FS           0.23 %                          extracted run O
THD, 1 Vpp at 100 kHz, full weight         <= -40 dB -57.7 dB  -53.0 dB        -50.3 dB        extracted run O
THD, 1 Vpp at 1 MHz, full weight           <= -40 dB -46.5 dB  -45.7 dB        -45.7 dB        extracted run O
-3 dB bandwidth into 2 pF                  >= 2 MHz  2.33 MHz  2.99 MHz        3.70 MHz        extracted run O
peaking over the low-frequency gain        <= 1 dB   0.00 dB   0.02 dB         0.70 dB         extracted run O
X1-X2 offset, mean + 3 sigma               <= 6 mV   1.95 mV   1.95 mV         1.95 mV         extracted run O
output offset, mean + 3 sigma              <= 45 mV            24.2 mV         21.9 mV         extracted run O
input offset per channel, mean + 3 sigma   <= 6 mV             2.63 to 3.66 mV 2.66 to 3.63 mV extracted run O
channel gain mismatch, 3 sigma             <= 2 %              0.76 %                          extracted run O
common-mode leak at zero sum               <= 1 % FS           0.26 %                          extracted record
wake-up, pd release to 1 % of the step     <= 2 us   1.26 us   1.29 us         1.36 us         extracted run O
output error when ready rises              <= 1 %    0.006 %   0.006 %         0.028 %         extracted run O
X against B at clamp release               <= 2 mV   0.09 mV   0.09 mV         1.13 mV         extracted run O
overshoot after clamp release              <= 5 %    0.000 %   0.000 %         0.025 %         extracted run O
active supply current                      <= 1.2 mA           0.959 mA                        extracted run O
power-down supply current, iref's included <= 2 uA   0.015 uA  0.015 uA        0.040 uA        extracted run O
vb pin DC current                          <= 0.5 uA 0.024 uA  0.024 uA        0.111 uA        extracted run O
TIA loop phase margin, 0/100 C             >= 45 deg 52.7 deg  58.5 deg        62.8 deg        extracted run O
X loop phase margin, 0/100 C               >= 45 deg 66.3 deg  71.0 deg        75.1 deg        extracted run O
input buffers' phase margin, 0/100 C       >= 45 deg 61.2 deg  63.3 deg        65.2 deg        extracted run O
bias start-up to 2 %, 0/100 C              <= 1 us   0.20 us   0.25 us         0.30 us         schematic run O
model against transistors, DC sum          <= 2 % FS 0.18 %    0.18 %          0.23 %          model     run O
model pole                                 >= 2 MHz  2.33 MHz  2.99 MHz        3.70 MHz        model     run O
========================================== ========= ========= =============== =============== ========= ============

Min and max are the lowest and the highest of the three corners' figures, whichever way the limit
points. G and FS are the model bench's fit to the transistors at each corner's own temperature.
The common-mode leak is a record (``make cm-leak``) made on the conveyor with side 1's gate lag,
before the input buffers' power-down switches, the bias block's kick and the clamp's tie, none of
which touches the conveyor's side match, the source of the leak.

The power-down row takes the worse of two short windows of the supply bench, 1.5 to 1.95 us after
power-on and 5 to 6 us after a return to power-down, so it holds the tail of the transition as
well as the leakage. Held for 30 us a state, the pins bench reads 0.5 nA from vdd at tt and
20 nA at ff_hot.

Mismatch rows are \|mean\| + 3 sigma of 30 fixed-seed samples, at tt and ff_hot for the output and
input offsets, at tt alone for the gain mismatch and the common-mode leak, at every corner for
the X offset. The wake-up rows run the transistors with the sequencer co-simulated.

At enable the bias block briefly joins the conveyor's mirror line to four more units of its diode,
fed by four more copies of the reference, and a timer of its own core current ends this about
0.45 us later (tt). The line then settles in about 0.3 us instead of 0.75 us (the note on the
conveyor's late start), so the X loops hold X at B before the clamp is released, and the output
settles from clamp release without overshoot: in run O X sits at most 1.13 mV from B at release
and the overshoot is at most 0.025 % of the step, at ff_hot.

The two input buffers of each channel add their offsets as x + V_os,inv - V_os,half, and both are
the same amplifier at the same operating point, so their systematic parts cancel. The note on the
input buffers' offset gives the three designs tried and their figures.

Sequencer
---------

============================================================ ======= ========== =========
characteristic                                               limit   result     run
============================================================ ======= ========== =========
failed checks of the self-checking bench around the model    0       0          run O
outputs unknown after reset (Icarus)                         0       0          run O
setup slack, slow and fast corners, 5 % derate, routed       >= 0    78.68 ns   run O
hold slack, slow and fast corners, 5 % derate, routed        >= 0    0.10 ns    run O
detailed-route and antenna violations                        0       0          run O
============================================================ ======= ========== =========

These rows run once in run O, at tt, with no corner of their own. The sequencer holds the macro in
power-down (en 0, clamp 1) until pd falls, then enables it for eight cycles with the output clamped
at mid-rail, releases the clamp for six more cycles and asserts ready. pd high returns it to
power-down from any state. The sequencer's document gives its ports and timing.

Typical curves
--------------

.. figure:: figures/transfer.png

   DC weighted sum over the sixteen vectors of the mac bench, against the ideal sum.

.. figure:: figures/gain-temperature.png

   Gain per unit weight against temperature at each process corner, fitted to the transistors by
   the model bench.

The gain follows the pairs' mobility. It falls from about 0.48 V/V at 0 C to 0.28 V/V at 100 C,
nearly alike at the three process corners, and full scale with it from about 0.95 to 0.56 V. A
system that needs a fixed scale calibrates G with a known vector at its temperature, or
references its weights to a replica pair.

.. figure:: figures/distortion.png

   THD and its harmonics for one channel at full weight through 1 kOhm, against the input level
   at 100 kHz and against frequency at 1 Vpp.

At 100 kHz the distortion is third order, from the pairs and the drive: at tt HD3 is -53.0 dB and
falls by 12 dB a halving of the level, and HD2 is -79.7 dB (the figure's runs, extracted array and
conveyor). HD2 lies far below HD3 because the balanced drive cancels the pairs' even terms and both X sides reach z with the
same lag. Side 2 passes the Z mirror, whose pole is set mostly by its degeneration resistor, and
side 1's copy gate sits behind a matched rppd lag, so the current that both X terminals carry
alike cancels at z up to a few MHz. At 1 MHz THD is -45.7, -45.8 and -46.5 dB at tt, ss_cold and
ff_hot (run O, own row ``thd_1meg``). The worst crossing, slow and cold with best-case passives,
gave -43.7 dB on the circuit before the buffers' power-down switches and the drawn signal path
(the note on the Z path leak, ``signoff sim``), and has not been run again since.

.. figure:: figures/bandwidth.png

   Small-signal response from in1 to out at full weight, into 2 pF, at the three corners.

.. figure:: figures/wake.png

   Wake-up with ready: pd falls, the bias starts with the output clamped, the clamp is
   released and ready rises.

.. figure:: figures/offset.png

   Output offset and channel input offsets over 30 mismatch samples at tt and ff_hot.

Each figure names its run in its caption strip. ``make figures`` reruns the simulations into
build/records/figures/ and writes the PNGs with doc/figures.py.

Layout
------

Six of the nine leaves are drawn by Magic scripts in layout/ and pass the kit's DRC deck, LVS and
the own rule script (LU.b and the space beside wide metal) in their own sign-off configurations.
The macro simulates each of them on its extracted netlist (capacitance only). The bias block, the
clamp and the level shifters are still leaf schematics with estimated wire loads, and the leaves
are not yet assembled, so the macro has no outline of its own.

============ ================== ========== ==========================================================
block        outline (um)       area (um2) matching
============ ================== ========== ==========================================================
array        167.68 x 90.44     15,165     each device split in two halves about the centre
mdcc         312.62 x 251.86    78,736     followers and replica interdigitated, mirrors and resistors common-centroid
half         155.98 x 212.46    33,140     input pair ABBA in two rows, RI and RF segments interleaved in one row
inv          129.38 x 154.50    19,989     input pair ABBA in two rows, RA among the RB segments in one row
lshift       17.01 x 18.44      314        one cell, placed twice, so both sides are the same drawing
tia          195.00 x 181.53    35,398     input pair ABBA, class-AB control pair beside its replica, R_F in one row with dummies
============ ================== ========== ==========================================================

Every drawn block that rests on a resistor has a row of its own that a wrong resistor fails, and
LVS also compares a series string's merged length. The rows below run on each block's extracted
netlist alone at the three corners (run O, ``signoff run`` of each block's configuration).

========================================================= =============== ========== ========== ==========
block row                                                 limit           tt         ss_cold    ff_hot
========================================================= =============== ========== ========== ==========
tia: DC transresistance against sixteen kit R_F segments  +- 1 %          -0.0004 %  -0.0004 %  -0.0004 %
half: gain against -1/2, from the in pin                  +- 1 %          0.162 %    0.168 %    0.148 %
inv: tap follower's gain against 1/2, from the in pin     +- 1 %          0.126 %    0.129 %    0.134 %
lshift: shift from the follower's drain to the sink gate  630 to 1110 mV  941.5 mV   1033.6 mV  811.7 mV
array: balanced HD3 of a channel, worst of four           <= -46 dB       -53.3 dB   -50.4 dB   -59.3 dB
mdcc: X1 against B over the X current range               <= 1 mV         0.10 mV    0.11 mV    0.40 mV
mdcc: z's response to equal X currents at 2 MHz           <= 3 %          1.67 %     1.99 %     1.52 %
========================================================= =============== ========== ========== ==========

R_F drawn one segment short (the planted fault tia_rf_short) reads -6.25 % at every corner and
fails LVS as well (1440 um of rppd against 1536 um).

.. figure:: figures/array-layout.png

   The weight array: 192 units of W = 3 um, L = 8 um, each device split about the centre.

.. figure:: figures/mdcc-layout.png

   The conveyor: followers and replica interdigitated, mirrors and resistors common-centroid.

.. figure:: figures/tia-layout.png

   The transimpedance amplifier: R_F's sixteen segments on the left, the transistor rows on the
   right and the Miller caps and C_F above them.

.. figure:: figures/half-layout.png

   half: RI and RF in one bank of 192 um segments, the input pair in two rows of 16 fingers, the
   caps above.

.. figure:: figures/inv-layout.png

   inv: RA and RB in one bank, then the same amplifier as half.

.. figure:: figures/lshift-layout.png

   The X level shift: ML's two fingers, MNL and the power-down switch in one row.

Behavioural model
-----------------

model/camdcc.va is a Verilog-A model for OpenVAF with the macro's pins. Its gain, offset,
cubic term and pole are fitted to the transistors at each corner, and it agrees with them on the
DC weighted sum within 0.23 % of FS at every sign-off corner (run O). It has no even-order term and no
per-channel offset, so it reads optimistic on THD and offset. The model's document gives the
fitted values and the records made with it (``make linearity``, ``make spectrum``).
