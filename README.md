# camdcc

camdcc is a four-input analog weighted-sum hard macro for the multiply-accumulate column of an inference
accelerator, on IHP SG13G2 with thick-oxide (sg13_hv) devices, 3.0 to 3.6 V and 0 to 100 C. Each weight is the
gate-voltage difference of a pair of NMOS transistors in the ohmic region. A modified differential current
conveyor (MDCC) holds both drains of every pair at terminal B, so the pair's difference current is
K (V_G1 - V_G2)(V_i - V_B), and a transimpedance amplifier turns the summed current into the output:

    V_out - V_mid = G_fw * sum_i w_i x_i,    w_i = (V_Gi1 - V_Gi2) / 0.5 V,    x_i = V_i - V_B

G_fw is about 0.4 V/V per channel at the typical corner, so full scale (four full weights, every input at
+0.5 V) is about 0.8 V above mid-rail.

The conveyor's X followers are NMOS in the shared substrate. Their body effect is the same on both sides and
cancels, which leaves the X1-X2 offset to mismatch alone. The hv device's mobility falls with gate voltage, so a
single pair leaves an x^2 term (HD2 near -28 dB). Every input therefore drives two pairs at half swing: a
half-gain inverting buffer (half) gives V_B - x/2 to a pair with swapped gates, and a follower (inv) of the tap
(2 V_i + V_inn) / 3 gives V_B + x/2 to the direct pair. The even terms cancel, the signals add, and the odd terms
fall with the square of the swing on each device. The two buffers' offsets reach the channel as
V_os,inv - V_os,half (see the note on the input buffers' offset).

The datasheet (doc/datasheet.rst) gives the pins, the operating conditions, every characteristic over the corners
and the main curves.

## Block diagram

    in_i --1k--+-> half_i --- inn_i (vb - x/2) ---+-------------------------------+
               |                 |                |                               |
               +------------> inv_i               |        vmid -------------+    |
                                 |                |                          |    |
                                 +-----+ inp_i    |                          |    |
                                       | (vb+x/2) |                          |    |
                                 +-----v----------v--+  x1,x2  +--------+  +-v----+---------+
    wp_i, wn_i ----------------->| array: 4 channels |========>|  mdcc  |->|  tia (R_F,C_F) |--+--> out (2 pF)
                                 | x 2 pairs x 12    |   vb -->| X, B, Z| z| folded cascode, |  |
                                 +-------------------+         +---^----+  | class-AB out    |  |
                                                                   |       +---^-------------+  |
    iref --> +-------------------------+  ib_mdcc                  |           |  clamp: vmid,  |
             | bias: beta multiplier,  |---------------------------+-----------+  R_F bypass, --+
             | start-up, power-down    |  ib_tia, ib_inv_i, ib_half_i             out pull-down
             +-----------^-------------+
                         | en_h, en_hb             clamp_h, clamp_hb
    en --> ls ------------+            clamp --> ls ---------------------> clamp
    clk, rst_n, pd --> camdcc_seq (SystemVerilog) --> en, clamp, ready

| block | source | what it does |
|---|---|---|
| array | cells/array.sch, layout/array.tcl | four channels, each a direct and a swapped pair; every device 12 units of W = 3 um, L = 8 um in series; drawn common-centroid, each device split in two halves about the centre |
| half, inv | cells/half.sch, cells/inv.sch, layout/half.tcl, layout/inv.tcl | half: gain -1/2 about vb; inv: follower of the tap (2 in + inn) / 3; alike two-stage amplifiers (24 uA tail, 160/2 um pair, 6/6 um mirror) for the half-swing balanced drive, each with a feedback port joined to its output in the top level; in power-down a switch opens each one's resistive path where it sits at vb, so the inputs draw no current; drawn with the input pair ABBA and the feedback resistors interleaved in one row |
| mdcc | cells/mdcc.sch, layout/mdcc.tcl | replica, cascoded NMOS X followers in flipped-voltage-follower loops (0.5 pF with a 30 kOhm zero resistor on each follower drain), 10 uA a side through degenerated sinks, copies and Z mirror, side 1's copy gate behind an rppd lag matched to the Z mirror's pole, on-chip return of the replica current; drawn with followers and replica interdigitated, mirrors and resistors common-centroid |
| lshift | cells/lshift.sch, layout/lshift.tcl | the X loop's level shift from follower drain to sink gate, one per side, placed beside mdcc in the top level; one drawn cell for both sides |
| tia | cells/tia.sch, layout/tia.tcl | folded-cascode input, floating class-AB control, rail-to-rail output, R_F = 200 kOhm rppd, C_F and Miller cap_cmim; drawn with the input pair ABBA, the class-AB control pair beside its replica and R_F in one row with dummies |
| clamp | cells/clamp.sch | vmid divider with precharge (its island tied to vss when not precharging), R_F bypass while clamped, output pull-down in power-down |
| bias | cells/bias.sch | beta multiplier with gated start-up (gm-constant lines for tia and buffers), iref mirror for mdcc with a self-ending kick at enable that settles the conveyor's mirror line before clamp release, power-down switches |
| ls | cells/ls.sch | 1.2 V to vdd level shifter |
| camdcc | spice/camdcc.spice | the macro: the drawn array, conveyor, buffers, level shifts and TIA extracted, the bias, clamp and level shifters as leaf schematics, estimated wire loads between blocks |
| camdcc_seq | rtl/camdcc_seq.sv | wake-up sequencer: OFF, START (8 cycles, clamped), SETTLE (6 cycles), RUN (ready) |

## Pins

| pin | level | notes |
|---|---|---|
| vdd, vss | 3.0 to 3.6 V, 0 V | |
| vddl | 1.2 V +- 10 % | logic side of the level shifters |
| in1..in4 | 0.8 V +- 0.5 V | through 1 kOhm from the system; each input sees about 66 kOhm to vb (200 kOhm into half, 148 kOhm through inv's tap to inn, which moves by -x/2) |
| wp1..wp4, wn1..wn4 | 2.5 to 3.0 V | weight gates; zero weight when equal |
| vb | 0.8 V | terminal B, the input reference; carries under 0.5 uA |
| iref | 10 uA into the pin | sets the conveyor's currents; open in power-down |
| en, clamp | 1.2 V logic | from camdcc_seq |
| out | vmid +- full scale | drives 2 pF; at vmid while clamped, at vss in power-down |

## Results

Every figure below comes from ngspice 45 with the kit's corner models. The array, the conveyor, the input
buffers, the X level shifts and the TIA are simulated as drawn and extracted (capacitance only), and the bias
block, the clamp and the level shifters as leaf schematics with junction areas, with the estimated wire loads
of spice/camdcc.spice between the blocks. "run O" is a clean-clone `.ci/run` with an empty HOME on the circuit
as committed (2026-12-25, commit 5ffddda), from a folder whose path has capital letters: `signoff run` of every
configuration in signoff/, each SIGNOFF PASS. Its model rows compare the Verilog-A model, fitted at each
corner, with the transistors; the rows of the drawn blocks alone come from their own configurations. "record"
is a make target outside CI. Mismatch figures are |mean| + 3 sigma of 30 fixed-seed samples. CI repeats every
row at every corner and prints the verdicts in its log.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| function_tt: weighted-sum error, best fit | <= 1 % FS at tt | 0.23 % | | | run O |
| function: weighted-sum error, best fit | <= 2 % FS | 0.23 % | 0.32 % | 0.13 % | run O |
| thd: 1 Vpp 100 kHz, one channel full weight | <= -40 dB | -53.0 dB | -50.3 dB | -57.7 dB | run O |
| thd_stretch | <= -50 dB at tt | -53.0 dB | | | run O |
| thd_1meg (own): 1 Vpp 1 MHz, one channel full weight | <= -40 dB | -45.7 dB | -45.8 dB | -46.5 dB | run O |
| bw: -3 dB into 2 pF | >= 2 MHz | 2.99 MHz | 2.33 MHz | 3.70 MHz | run O |
| peaking (own): largest gain over the low-frequency gain | <= 1 dB | 0.02 dB | 0.00 dB | 0.70 dB | run O |
| xoff: X1-X2 offset | <= 6 mV | 1.95 mV | 1.95 mV | 1.95 mV | run O |
| xoff_stretch | <= 3 mV | 1.95 mV | 1.95 mV | 1.95 mV | run O |
| out_offset (own): output at zero sum against vdd/2 | <= 45 mV | 24.2 mV | | 21.9 mV | run O |
| in1..in4_offset (own): channel offsets referred to the input | <= 6 mV | 2.63 to 3.66 mV | | 2.66 to 3.63 mV | run O |
| gain_mm: channel gain mismatch | <= 2 % | 0.76 % | | | run O |
| wake: pd release to 1 % of the step | <= 2 us | 1.29 us | 1.36 us | 1.26 us | run O |
| ipd: power-down current with the iref pin's | <= 2 uA | 0.015 uA | 0.017 uA | 0.040 uA | run O |
| iact: active current | <= 1.2 mA at tt | 0.959 mA | | | run O |
| tia_pm: TIA loop, running and clamped, 0 and 100 C | >= 45 deg | 58.5 deg | 62.8 deg | 52.7 deg | run O |
| x_pm: x1 loop at both ends of its current, 0 and 100 C | >= 45 deg | 71.0 deg | 75.1 deg | 66.3 deg | run O |
| buf_pm: input buffers' loops, 0 and 100 C | >= 45 deg | 63.3 deg | 65.2 deg | 61.2 deg | run O |
| startup: bias enable to 2 %, 0 and 100 C | <= 1 us | 0.25 us | 0.30 us | 0.20 us | run O |
| headroom (own): least V_DS - V_DSsat in tia, mdcc, lshift, 0 and 100 C | >= 50 mV | 134.8 mV | 127.9 mV | 114.9 mV | run O |
| wake_clamp (own): out against vdd/2 while clamped | <= 20 mV | 1.9 mV | 2.2 mV | 3.4 mV | run O |
| wake_ready (own): output error when ready rises | <= 1 % | 0.006 % | 0.028 % | 0.010 % | run O |
| wake_x (own): X1 and X2 against B at clamp release, worse side | <= 2 mV | 0.09 mV | 0.19 mV | 1.13 mV | run O |
| wake_x_diff (own): X1 - X2 at clamp release | <= 1 mV | 0.049 mV | 0.035 mV | 0.445 mV | run O |
| wake_overshoot (own): output past its final value after clamp release | <= 5 % | 0.000 % | 0.000 % | 0.025 % | run O |
| vb_pin (own): DC current of vb | <= 0.5 uA | 0.024 uA | 0.035 uA | 0.111 uA | run O |
| vb_rest (own): DC current of vb at the bw bench's operating point | <= 0.5 uA | 0.024 uA | 0.034 uA | 0.111 uA | run O |
| x_common (own): common X against B | <= 1 mV | 0.11 mV | 0.14 mV | 0.49 mV | run O |
| pair_h2 (stretch): one pair alone, worst of 0/27/100 C | <= -46 dB | -28.3 dB | | | run O |
| pair_bal_h3 (stretch): balanced channel at half swing, worst of 0/27/100 C | <= -46 dB | -51.5 dB | | | run O |
| model: Verilog-A model against transistors, DC weighted sum | <= 2 % FS | 0.18 % | 0.23 % | 0.19 % | run O |
| model_pole (own): fitted pole, -3 dB from in1 at full weight | >= 2 MHz | 2.99 MHz | 2.33 MHz | 3.70 MHz | run O |
| model_swing (own): fitted output at a sum of +-2 V inside 0.3 V to vdd - 0.3 V | >= 0 mV | 529 mV | 228 mV | 939 mV | run O |
| seq_bench: failed checks of the sequencer around the model | 0 | 0 | | | run O |
| seq_reset: unknown outputs after reset, Icarus | 0 | 0 | | | run O |
| seq_setup: worst setup slack at slow and fast, 5 % derate, routed | >= 0 ns | 78.68 ns | | | run O |
| seq_hold: worst hold slack at slow and fast, 5 % derate, routed | >= 0 ns | 0.10 ns | | | run O |
| seq_route: detailed-route and antenna violations | 0 | 0 | | | run O |
| tia rt (own): DC transresistance against sixteen kit R_F segments, extracted tia alone | +- 1 % | -0.0004 % | -0.0004 % | -0.0004 % | run O |
| half gain (own): gain against -1/2 from the in pin, extracted half alone | +- 1 % | 0.162 % | 0.168 % | 0.148 % | run O |
| inv tap_gain (own): tap follower's gain against 1/2, extracted inv alone | +- 1 % | 0.126 % | 0.129 % | 0.134 % | run O |
| lshift shift (own): follower drain to sink gate at the X loop's rest, extracted lshift alone | 630 to 1110 mV | 941.5 mV | 1033.6 mV | 811.7 mV | run O |
| array bal_h3 (own): balanced channel, worst of four, extracted array alone | <= -46 dB | -53.3 dB | -50.4 dB | -59.3 dB | run O |
| x_track (own): X1 against B over the X current range, extracted mdcc alone | <= 1 mV | 0.10 mV | 0.11 mV | 0.40 mV | run O |
| z_leak (own): common X current reaching z at 2 MHz, extracted mdcc alone | <= 3 % | 1.67 % | 1.99 % | 1.52 % | run O |
| lub, metal_wide (own rule script) on the six drawn blocks | 0 | 0, 0 | | | run O |
| cm_leak (record): common-mode leak at zero weighted sum, sum x = +-2 V | <= 1 % FS | 0.26 % FS | | | record |

The iact row holds at tt alone. The headroom row reads the extracted conveyor's, level shifts' and TIA's
devices by their extracted names. The sequencer's rows run once, with no corner of their own: seq_bench drives
the Verilog-A model from the RTL, and seq_flow times the routed sequencer at the slow and fast Liberty corners
itself (doc/sequencer.rst). The extracted leaves bring their devices finger by finger, each with a mismatch
draw of its own, so run O's 30 samples are other draws than those of the schematic buffers, and the offsets
moved within their limits (xoff 1.83 to 1.95 mV, out_offset 21.7 to 24.2 mV at tt). The common-mode leak
record was made on the conveyor with side 1's gate lag, before the input buffers' power-down switches, the
bias block's kick, the clamp's tie and the drawn signal path; none of those touches the conveyor's side
match, the source of the leak. Planted faults (`[[fault]]`): no_b_return (caught by vb_rest) and the TIA's doubled C_F (drawn) in
circuits, the array's swapped side and R_F one segment short in the layout, and a SETTLE state one cycle short
in the logic; run O caught every one.

## Figures and power-down pin currents

`make figures` runs the simulations below into build/records/figures/ and then doc/figures.py, which writes
the PNGs in doc/figures/. Each PNG names in its caption the command and corner of its runs and what was
simulated. None comes from the model; the gain figure plots the gain that the model bench fits to the
transistors. The committed curves (bandwidth, wake, transfer, offset, gain-temperature and distortion) were
made before the signal path was drawn, on the circuit of run I with the array and conveyor extracted and the
other leaves as schematics with wire loads, as their captions say; `make figures` has not been run again on the
drawn signal path. Its THD and bandwidth rows in the table above differ from run I's by at most 0.3 dB and
0.02 MHz at any corner. The times below are those of that earlier run on this
8-core machine, with at most two ngspice runs at once. The six layout pictures are of the blocks as drawn now
(`make layout-png`).

| figure | what it shows | runs | time |
|---|---|---|---|
| bandwidth.png | response from in1 to out at full weight into 2 pF | bw at tt, ss_cold and ff_hot | 226 s with wake and mac at tt, 19 s, 19 s |
| wake.png | wake-up from pd falling, with vmid, en, clamp and ready | wake at tt, sequencer in Icarus | in the tt run |
| transfer.png | DC output against the ideal weighted sum over the 16 mac vectors, and the error from the best-fit line | mac at tt, sequencer in Icarus | in the tt run |
| offset.png | output and channel offsets of 30 mismatch samples | offset at tt and at ff_hot, `--samples 30 -j 2` | 178 s and 168 s |
| mdcc-schematic.png, tia-schematic.png | the leaf schematics as drawn | xschem prints cells/*.sch | a few seconds |
| array-, mdcc-, half-, inv-, lshift- and tia-layout.png | the drawn blocks with the kit's layer colours (also `make layout-png`) | build/layout/*.gds from `make layout` | a few seconds |
| gain-temperature.png | G fitted to the transistors at 0, 27 and 100 C at each process corner | model at tt, ss_cold and ff_hot, `--at temp=0,27,100 -j 2` | 54, 45 and 41 s |
| distortion.png | THD, HD2 and HD3 of one channel at full weight against level (100 kHz) and frequency (1 Vpp) | thd at tt, `--at amp1=0.0625,0.125,0.25,0.5` and `--at f1=100k,300k,1meg`, `-j 2` | 188 and 82 s |

`make pin-currents` runs the pins bench (benches/pins.sp) at tt, ss_cold and ff_hot, about two minutes a
corner, and writes records/pin_currents.txt. It holds the macro in power-down (en = 0, clamp = 1), steps the
inputs between 0.3 and 1.3 V and the weight gates between 2.5 and 3.0 V, equal and crossed, and gives each
pin's largest current. With the input buffers' power-down switches an input draws at most 0.12 nA (ff_hot),
vdd 0.5 nA at tt and 20 nA at ff_hot, the iref pin is open (under 0.1 nA) and out sits at vss.

## Sign-off

The project needs the `signoff` command of this machine, which judges every row of the specification over
corners and mismatch. Only a last line of `SIGNOFF PASS` is signed off. In run O every configuration ended
`SIGNOFF PASS`. What is not met is listed, with its reason, in `signoff/pending`, which CI prints. No row of
any configuration is pending. The list holds one line of the project's own: the shared notes' line that LVS does not compare resistor bodies (here
netgen compares a series string's merged length, so the planted R_F fault fails LVS as well as the TIA's own
row). The stretch row pair_h2 (one pair alone, without the balanced drive) is
printed as missed and gates nothing. The corners and limits in `signoff/corners.toml`,
`signoff/camdcc.limits.toml` and `signoff/camdcc8.limits.toml` are locked copies and are never edited here.

## Commands on a fresh machine

The main job, which netlists the cells, compiles the sequencer and runs every bench of the macro once at the
typical corner without mismatch, printing the table of figures:

    make tt

The project runs from any folder, upper-case letters in its path included (`make cosim-repeat` repeats the
co-simulated benches from such a folder).

The sequencer's bench, reset test and flow also run alone, as `make seq-bench`, `make seq-reset` and
`make seq-flow` (the flow writes into build/flow).

The tests, which CI runs (`.ci/run` installs the Python packages first): the measurement tests, then
`signoff run` on every configuration in `signoff/`:

    make test

Python packages: numpy, scipy, pytest and klayout, and matplotlib, cairosvg and pillow for the figures, all
served by the registry (`requirements.txt`). The tools (ngspice 45 with d_cosim, Icarus Verilog, xschem, Magic,
signoff) and the IHP kit under `$PDK_ROOT` are on the machine. `make layout` writes the six drawn blocks' GDS
(array, mdcc, half, inv, lshift and tia) into build/layout/ from their Magic scripts, and `make layout-png` draws
them into doc/figures/*-layout.png. Each passes the kit's DRC deck, LVS and the own rule script in its own
configuration, signoff/BLOCK.toml, with one row on the block alone.

Records made outside CI, failures included, with the commands in their documents:

    make crossings    # the corners' crossings and the bias block in power-down
    make cosim-repeat # seq_bench 60 times and wake 3 times from a folder with capital letters (finished, failed, hung)
    make cm-leak      # the common-mode leak, 30 mismatch samples at tt
    make linearity    # the model's weighted-sum error over dense grids, each corner's fit (records/linearity.csv)
    make spectrum     # the model's harmonics of one channel at 100 kHz, four levels (records/spectrum.csv)

    make pin-currents # every pin's current in power-down at tt, ss_cold and ff_hot (records/pin_currents.txt)
    make figures      # the datasheet's figures in doc/figures/, each from its own runs (see Figures)

`make test` runs the configurations side by side, one make target each (`signoff-camdcc` and one for each
drawn block): on 4 or more cores camdcc runs on every core and the drawn blocks run one after another beside
it at one job, and on fewer cores each runs alone on every core. CI's log prints each configuration's minutes,
the total, and the CPU time of `make test` (user and system, children included). Run N, the clean-clone CI of the commit before run O (every configuration
SIGNOFF PASS, with run O's figures to the last digit), took 27.7 minutes on
8 cores with nothing else running (camdcc 27.1: 25.0 in its rows and 2.1 in the planted faults; the six drawn
blocks 4.0 together beside it) and 3.39 hours of CPU, over the 3-hour budget, before the loop sweeps skipped their failing direct iteration.
Run O itself took 31.6 minutes and 3.44 hours of CPU because two `make figures` runs and Magic shared the
machine for its first 25 minutes, so its time is no measure of CI. After run O the layout scripts were
restructured to share their procedures (layout/common.tcl, layout/amplifier.tcl for half and inv): the six
blocks' GDS, and the GDS of the three planted layout faults, were compared with those of run O's scripts layer
by layer and label by label and are identical. Run P, the clean-clone CI of that restructure (commit c8f4304), ended SIGNOFF PASS everywhere in 22.8 minutes and 2.76
ci:cpu-time  make test used 3.39 h of CPU in run N (27.7 min on 8 cores, nothing else running) against the 3 h budget that lets a 2-core machine finish; the mismatch operating points (about 180 samples of 15 to 25 s under gmin stepping) are the next lever hours of CPU with nothing else running. The note on CI
with the signal path drawn gives the earlier runs of this circuit (runs L, M and N) and what each change to the
benches saved.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf schematics and symbols (xschem) |
| spice/ | the macro's top level |
| rtl/ | the wake-up sequencer |
| flow/ | the sequencer's OpenROAD configuration and SDC, and the script that runs the flow and reads its reports |
| layout/ | Magic scripts of the drawn blocks, their shared procedures and the own layout-rule script (LU.b, space beside wide metal) |
| benches/ | ngspice decks, their measurements (Python) and shared stimulus in benches/lib/ |
| signoff/ | the sign-off configuration, the locked limits and corners, and the pending list |
| model/ | the Verilog-A model of the macro (OpenVAF) |
| records/ | the records' configuration and result tables made outside CI |
| tests/ | tests of the measurements, their inputs in tests/cases/, planted faults in tests/faults/ |
| records/ | the configuration of the records outside CI and the tables they leave |
| doc/ | the datasheet (doc/datasheet.rst), the model's and the sequencer's documents, the design review, notes on design failures (doc/notes/), the datasheet's figures (doc/figures/) and their script |
