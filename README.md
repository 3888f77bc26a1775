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
half-gain inverting buffer gives V_B - x/2 to a pair with swapped gates, and a unity inverter turns that into
V_B + x/2 for the direct pair. The even terms cancel, the signals add, and the odd terms fall with the square of
the swing on each device.

## Block diagram

    in_i --1k--> half_i ---- inn_i (vb - x/2) ----+-------------------------------+
                   |                              |                               |
                   +--> inv_i -- inp_i (vb + x/2) |        vmid -------------+    |
                                       |          |                          |    |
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
| array | cells/array.sch | four channels, each a direct and a swapped pair; every device 12 units of W = 3 um, L = 8 um in series |
| half, inv | cells/half.sch, cells/inv.sch | gain -1/2 and gain -1 buffers about vb for the half-swing balanced drive |
| mdcc | cells/mdcc.sch | replica, NMOS X followers in flipped-voltage-follower loops, degenerated sinks and copies, cascoded Z mirror, on-chip return of the replica current |
| tia | cells/tia.sch | folded-cascode input, floating class-AB control, rail-to-rail output, R_F = 200 kOhm rppd, C_F and Miller cap_cmim |
| clamp | cells/clamp.sch | vmid divider with precharge, R_F bypass while clamped, output pull-down in power-down |
| bias | cells/bias.sch | beta multiplier with gated start-up (gm-constant lines for tia and buffers), iref mirror for mdcc, power-down switches |
| ls | cells/ls.sch | 1.2 V to vdd level shifter |
| camdcc | spice/camdcc.spice | the macro: leaf cells with estimated wire loads |
| camdcc_seq | rtl/camdcc_seq.sv | wake-up sequencer: OFF, START (8 cycles, clamped), SETTLE (5 cycles), RUN (ready) |

## Pins

| pin | level | notes |
|---|---|---|
| vdd, vss | 3.0 to 3.6 V, 0 V | |
| vddl | 1.2 V +- 10 % | logic side of the level shifters |
| in1..in4 | 0.8 V +- 0.5 V | through 1 kOhm from the system; each input sees 200 kOhm to vb |
| wp1..wp4, wn1..wn4 | 2.5 to 3.0 V | weight gates; zero weight when equal |
| vb | 0.8 V | terminal B, the input reference; carries under 0.5 uA |
| iref | 10 uA into the pin | sets the conveyor's currents; held at vss in power-down |
| en, clamp | 1.2 V logic | from camdcc_seq |
| out | vmid +- full scale | drives 2 pF; at vmid while clamped, at vss in power-down |

## Results

Every figure below comes from the leaf schematics with junction areas and the estimated wire loads of
spice/camdcc.spice, simulated in ngspice 45 with the kit's corner models; none comes from an extracted layout or
from the model yet. "run A" is `signoff run signoff/camdcc.toml` on this tree before the last bench changes
(2026-12-23, 1865 s of benches); "sim" is `signoff sim signoff/camdcc.toml BENCH --corner C` on the tree as
committed. CI repeats every row at every corner and prints the table in its log.

| row | limit | tt | ss_cold | ff_hot | view | run |
|---|---|---|---|---|---|---|
| function_tt: weighted-sum error, best fit | <= 1 % FS at tt | 0.34 % | | | schematic | run A |
| function: weighted-sum error, best fit | <= 2 % FS | 0.34 % | 0.38 % | 0.30 % | schematic | run A |
| gain G_fw (fitted), full scale fs_v | | 0.406 V/V, 0.812 V | | 0.277 V/V, 0.555 V | schematic | run A (mac) |
| thd: 1 Vpp 100 kHz, one channel full weight | <= -40 dB | -50.4 dB | -48.5 dB | -52.4 dB | schematic (extracted pending) | run A |
| thd_stretch | <= -50 dB at tt | -50.4 dB (met) | | | schematic | run A |
| bw: -3 dB into 2 pF | >= 2 MHz | 7.82 MHz | 6.67 MHz | 8.80 MHz | schematic (extracted pending) | run A |
| xoff: X1-X2 offset, 3 sigma of 30 samples | <= 6 mV | 2.71 mV | in CI | in CI | schematic | sim, tt, 30 samples |
| xoff_stretch | <= 3 mV | 2.71 mV (met) | in CI | in CI | schematic | sim, tt, 30 samples |
| gain_mm: channel gain mismatch, 3 sigma of 30 samples | <= 2 % | 0.72 % | | | schematic | run A |
| wake: pd release to 1 % of the step | <= 2 us | 1.23 us | 1.26 us | 1.25 us | schematic | run A |
| ipd: power-down current, worse of before and after active | <= 2 uA | 0.017 uA | 0.016 uA | 0.040 uA | schematic | run A |
| iact: active current | <= 1.2 mA at tt | 0.932 mA | (0.794 mA) | (1.205 mA) | schematic | run A |
| tia_pm: TIA loop, running and clamped, 0 and 100 C | >= 45 deg | 61.1 deg | 64.0 deg | 57.2 deg | schematic | run A; ss_cold 100 C from sim |
| x_pm: x1 loop at both ends of its current, 0 and 100 C | >= 45 deg | 67.4 deg | 70.9 deg | 63.1 deg | schematic | run A |
| startup: bias enable to 2 %, 0 and 100 C | <= 1 us | 0.20 us | 0.23 us | 0.18 us | schematic | run A |
| wake_clamp (own): out against vdd/2 while clamped | <= 20 mV | 1.5 mV | 2.0 mV | 0.13 mV | schematic | run A |
| wake_ready (own): output error when ready rises | <= 1 % | 0.02 % | 0.004 % | 0.008 % | schematic | run A |
| vb_pin (own): DC current of vb | <= 0.5 uA | 0.074 uA | 0.032 uA | 0.151 uA | schematic | run A |
| x_common (own): common X against B | <= 1 mV | 0.46 mV | 0.31 mV | 1.51 mV (pending) | schematic | run A |
| pair_h2 (stretch): one pair alone, 0/27/100 C | <= -46 dB | -29.1/-28.6/-28.3 dB | | | schematic | run A |
| pair_bal_h3 (stretch): balanced channel at half swing | <= -46 dB | -51.5/-53.3/-58.0 dB | | | schematic | run A |
| model: Verilog-A model against transistors | <= 2 % FS | pending | pending | pending | model | not built |
| seq_bench, seq_reset, seq_setup, seq_hold, seq_route | | pending | | | | not built |

The iact row holds at tt alone; the figures in parentheses are printed for information. gain_mm at tt with
mismatch is the larger of -0.71 % and +0.72 % about the mean.

## Sign-off

The project needs the `signoff` command of this machine, which judges every row of the specification over
corners and mismatch. Only a last line of `SIGNOFF PASS` is signed off. Today the run ends `SIGNOFF OPEN`: what
is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints. The corners and
limits in `signoff/corners.toml` and `signoff/camdcc.limits.toml` are locked copies and are never edited here.

## Commands on a fresh machine

The main job, which netlists the cells, compiles the sequencer and runs every bench of the macro once at the
typical corner without mismatch, printing the table of figures:

    make tt

The tests, which CI runs (`.ci/run` installs the Python packages first): the measurement tests, then
`signoff run` on every configuration in `signoff/`:

    make test

Python packages: numpy, scipy and pytest, all served by the registry (`requirements.txt`). The tools (ngspice 45
with d_cosim, Icarus Verilog, xschem, signoff) and the IHP kit under `$PDK_ROOT` are on the machine.

On 8 cores the sign-off benches of run A took 31 minutes (1865 s). A clean clone with an empty HOME took 28 minutes of benches and 2 minutes for the planted fault, and there one loop bench needed its retry and passed the old 20-minute time-out, which is now 60 minutes for the two loop benches. `.ci/run` prints its own time in its last lines.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf schematics and symbols (xschem) |
| spice/ | the macro's top level |
| rtl/ | the wake-up sequencer |
| benches/ | ngspice decks, their measurements (Python) and shared stimulus in benches/lib/ |
| signoff/ | the sign-off configuration, the locked limits and corners, and the pending list |
| tests/ | tests of the measurements, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review and notes on design failures (doc/notes/) |
