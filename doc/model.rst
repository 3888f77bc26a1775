Behavioural model
=================

The Verilog-A model ``camdcc_va`` (model/camdcc.va, compiled by OpenVAF into
build/model/camdcc.osdi with ``make model``) has the pins of the ``camdcc`` subcircuit and
computes

    V_out = V_mid + V_os + G s + a3 s^3,    s = sum_i w_i x_i,    V_mid = vdd / 2

behind one pole at f_p, with w_i = (V(wp_i) - V(wn_i)) / 0.5 V and x_i = V(in_i) - V(vb) read at
the pins. Enable and clamp act through tanh steps about vddl / 2 (OpenVAF takes no discrete
events): clamped, the target is V_mid, and in power-down it is vss. Each input sees 66.7 kOhm to B
(the half buffer's 200 kOhm in parallel with the inv tap's 150 kOhm to inn, which sits at B - x/2)
and returns that current to vss, as the buffers do, so the vb pin carries no DC current.
The iref pin is 50 kOhm to vss while enabled and open in power-down.

============= ====================================== ========= ================
parameter     meaning                                unit      default (tt fit)
============= ====================================== ========= ================
g             gain per unit weight                   V/V       0.41317
vos           output offset against vdd / 2          V         -0.0556e-3
a3            cubic term of the weighted sum         V/V^3     -0.77515e-3
fp            pole                                   Hz        2.9268e6
============= ====================================== ========= ================

The others (w_full, r_in, r_out, r_iref, i_active, i_off, v_logic) are fixed by the design.

How the parameters are fitted
-----------------------------

The model bench (``benches/model.py``, a command bench of signoff/camdcc.toml) runs the macro's
transistors at the corner through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the drawn array
and conveyor are their extracted netlists and the other blocks are leaf schematics with the wire
loads of spice/camdcc.spice. The macro is enabled and unclamped as in benches/lib/on.inc and fed
as in benches/lib/supplies.inc, every input and weight gate through 1 kOhm from a table of one
swept index. A single ``.dc`` over that index visits, in quarter steps:

#. the fit path, with all four channels alike: the inputs from -0.5 to +0.5 V at weight +1, the
   weights from +1 to -1 at +0.5 V, then the inputs back to -0.5 V at weight -1 (121 entries,
   both signs of weight and input, no jump);
#. the sixteen vectors of benches/mac.sp;
#. the small-signal point of the bw bench (channel 1 at full weight, every input at B), where
   an ``ac`` run from in1 follows.

G, the intercept and a3 are the least-squares fit of V_out against s over the fit path, with s
taken from the pin voltages. V_os is the intercept less vdd / 2, and f_p is the -3 dB frequency of
the ac run. The same table then drives the model with these parameters in a second deck, and
agree_pct is the worst \|V_model - V_transistor\| over the sixteen vectors, in % of FS, the
transistors' move from the zero vector to four full weights with every input at +0.5 V. Any
failed or transient-fallback operating point, a sweep that stops short, or an unbiased macro
fails the bench.

Results
-------

The model bench in the clean-clone CI run H (``signoff run signoff/camdcc.toml``), one ngspice
thread, on the circuit as committed. The figures are fitted to the transistors, and agree_pct
compares the model with them.

=========================== ========= ========= =========
figure                      tt        ss_cold   ff_hot
=========================== ========= ========= =========
agree_pct (% FS, max 2)     0.185     0.225     0.198
g_v (V/V)                   0.41317   0.49031   0.28125
vos_mv (mV)                 -0.056    -0.619    0.189
a3_v (V/V^3)                -0.000775 -0.001261 -0.000272
pole_mhz (MHz, min 2)       2.927     2.282     3.621
fs_v (V)                    0.8081    0.9575    0.5514
swing_mv (mV, min 0)        530       229       940
=========================== ========= ========= =========

The model's form leaves out what depends on how the sum is made up: the channels' own input
offsets, the pairs' even-order residual and the common-mode leak. That term, odd in the weight and
even in the input, sets the worst agreement at every corner (vectors of the same sum with opposite
weight signs). Before the model's input resistance followed the tap drive (66.7 kOhm in place of
200 kOhm), the same bench gave 1.00 % at tt: the model loaded its 1 kOhm sources less than the
transistors do. The THD bench on the transistors, not the model, gives the distortion figure,
because the model has no even-order term.

Rows and the planted fault
--------------------------

Two of the project's own rows bound fitted figures: ``model_pole`` holds f_p to the
specification's bandwidth of at least 2 MHz, and ``model_swing`` holds the model's output at
s = +-2 V inside the output range of 0.3 V to vdd - 0.3 V. The fault ``fault_model``
(tests/faults/tia_cf_double.patch) draws the TIA's C_F 22.4 um square, twice its area. Planted in
a copy and run by ``signoff run signoff/camdcc.toml --only faults``, it gave model_pole 1.42 MHz at
tt, 1.06 MHz at ss_cold and 2.12 MHz at ff_hot, so the row failed at two corners. The clean
figures are those in the table above. The clean run of the whole spec check that the same
command starts was stopped before it ended, because it repeats every row; CI runs it whole.

Records over the model
----------------------

``make linearity`` and ``make spectrum`` first run the model bench at tt, ss_cold and ff_hot
into build/records/model_C, read its printed figures and then simulate the model alone, with B
through 1 kOhm, 10 uA into iref and 2 pF on out.

records/linearity.csv sweeps x and w of each of five channel patterns over a 41 by 41 grid.
err_ideal_pct is the worst error against V_mid + G s with s at the sources, so it holds the
offset, the cubic term and the 1.5 % of gain that the 1 kOhm sources lose into 66.7 kOhm.
err_line_pct is the worst error against the best-fit line, the model's nonlinearity alone. With
four channels alike at tt these are 2.25 % and 0.44 % of FS.

records/spectrum.csv drives in1 with a 100 kHz sine at full weight, the others at zero weight,
and takes 64 periods after 8. At 1 Vpp the model gives -78.9 dB THD at tt (-76.2 dB at ss_cold,
-84.6 dB at ff_hot), all of it the cubic term's HD3, which falls by 12 dB for each halving of
the level. A run with a3 = 0 shows the simulation's floor below -150 dB.
