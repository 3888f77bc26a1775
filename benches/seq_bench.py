"""Self-checking bench of camdcc_seq: the RTL in Icarus under ngspice (d_cosim) around the macro's Verilog-A model."""

import os
import subprocess
import sys
import time

import numpy as np

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PERIOD = 100e-9
FIRST_EDGE = 51e-9
RAMP = 2e-9
STOP = 15.6e-6
N_START = 8
N_SETTLE = 6

OFF, START, SETTLE, RUN = "OFF", "START", "SETTLE", "RUN"
OUTPUTS = {OFF: (0, 1, 0), START: (1, 1, 0), SETTLE: (1, 0, 0), RUN: (1, 0, 1)}
NAMES = ("en", "clamp", "ready")

# rst_n and pd as (start of a 2 ns edge in ns, level); every edge lies at least 10 ns from a clock edge
RST_N = [(0, 0), (120, 1), (523, 0), (777, 1), (7983, 0), (8209, 1), (9772, 0), (9935, 1), (12538, 0), (12698, 1)]
PD = [(0, 1), (1234, 0), (3467, 1), (4012, 0), (4688, 1), (5167, 0), (6626, 1), (7289, 0)]

# one sequence check a window: (name, start in ns, state just before it, state at its end)
PHASES = [
    ("power_on", 0, None, OFF),
    ("reset_in_off", 523, OFF, OFF),
    ("wake", 1234, OFF, RUN),
    ("pd_in_run", 3467, RUN, START),
    ("pd_in_start", 4688, START, SETTLE),
    ("pd_in_settle", 6626, SETTLE, START),
    ("reset_in_start", 7983, START, SETTLE),
    ("reset_in_settle", 9772, SETTLE, RUN),
    ("reset_in_run", 12538, RUN, RUN),
]

# outputs are judged from 5 ns after each event to 1 ns before the next
SETTLED = 5e-9
GUARD = 1e-9
LOGIC_BAND = 0.1

MID_DELAY = 0.4e-6
MID_TOLERANCE = 10e-3
OFF_DELAY = 0.3e-6
OFF_LIMIT = 50e-3
READY_BAND = 0.01
READY_WINDOW = 5e-9
FINAL_WINDOW = 100e-9
LEAST_RUN = 0.5e-6
LEAST_STEP = 0.1

# ngspice's words when d_cosim, the Icarus shim or the model loaded nothing; the run then goes on without logic
LOAD_ERRORS = (
    "unable to open input file",
    "mismatched xspice/co-simulator",
    "d_cosim failed to load",
    "cannot open shared library",
    "icarus shim failed",
    "no entry function",
    "top module has no ports",
    "error opening osdi lib",
    "couldn't be loaded",
)
# the run takes about 2 s: a run still going after this has hung
TIME_LIMIT = 300.0
POLL = 0.2

# weighted sum of the drive: three channels at full weight and x = +0.5 V
DRIVE = {"x1": 0.5, "x2": 0.5, "x3": 0.5, "x4": 0.0, "w1": 1, "w2": 1, "w3": 1, "w4": 1}


def level(steps, t):
    """Logic level of a stepped input at time t (its edge crosses half swing 1 ns after it starts)."""
    value = steps[0][1]
    for start, step in steps:
        if start * 1e-9 + RAMP / 2 <= t:
            value = step
    return value


def reference(rst_n, pd, stop, n_start=N_START, n_settle=N_SETTLE):
    """The specified sequence as intervals (start, end, state).

    rst_n is asserted at once and released through two flops; pd passes two flops that reset to power-down;
    the state and the outputs are registered on the rising clock edge."""
    edges = FIRST_EDGE + PERIOD * np.arange(int((stop - FIRST_EDGE) / PERIOD) + 1)
    falls = [start * 1e-9 + RAMP / 2 for start, value in rst_n[1:] if value == 0]
    for start, _ in rst_n[1:] + pd[1:]:
        if np.min(np.abs(edges - start * 1e-9 - RAMP / 2)) < 10e-9:
            raise measure.MeasureError(f"seq_bench: an input edge at {start} ns lies within 10 ns of a clock edge")
    events = sorted([(t, "edge") for t in edges] + [(t, "reset") for t in falls])

    reset_sync = [0, 0]
    pd_sync = [1, 1]
    state, cycles = OFF, 0
    intervals = []
    for t, kind in events:
        if kind == "reset" or not level(rst_n, t):
            reset_sync, pd_sync, state, cycles = [0, 0], [1, 1], OFF, 0
        elif not reset_sync[1]:
            reset_sync = [1, reset_sync[0]]
        else:
            synced = pd_sync[1]
            pd_sync = [level(pd, t), pd_sync[0]]
            cycles += 1
            if state == OFF:
                state, cycles = (OFF if synced else START), 0
            elif state == START and cycles == n_start:
                state, cycles = SETTLE, 0
            elif state == SETTLE and cycles == n_settle:
                state, cycles = RUN, 0
            if synced:
                state, cycles = OFF, 0
        intervals.append([t, state])
    # d_cosim starts the RTL's inputs at their level at time zero with no edge, so a reset held from time zero
    # acts at the first clock edge and the outputs are not judged before it
    timeline = [(0.0, events[0][0], None)]
    for k, (t, state) in enumerate(intervals):
        end = intervals[k + 1][0] if k + 1 < len(intervals) else stop
        timeline.append((t, end, state))
    return timeline


def runs(timeline):
    """Merge neighbouring intervals of one state: (start, end, state)."""
    merged = []
    for start, end, state in timeline:
        if merged and merged[-1][2] == state:
            merged[-1] = (merged[-1][0], end, state)
        else:
            merged.append((start, end, state))
    return merged


def state_at(timeline, t):
    for start, end, state in timeline:
        if start <= t < end:
            return state
    raise measure.MeasureError(f"seq_bench: {t * 1e6:.4f} us lies outside the reference")


def validate(timeline, phases=PHASES, stop=STOP):
    """The stimulus must meet each window's named state, or the bench tests something else."""
    for k, (name, start, before, after) in enumerate(phases):
        end = phases[k + 1][1] * 1e-9 if k + 1 < len(phases) else stop
        if before is not None and state_at(timeline, start * 1e-9 - 2e-9) != before:
            raise measure.MeasureError(f"seq_bench: {name} does not start in {before}")
        if state_at(timeline, end - 2e-9) != after:
            raise measure.MeasureError(f"seq_bench: {name} does not end in {after}")


def bits(values, vddl):
    """0 or 1 at a logic level, -1 between levels."""
    return np.where(values > (1 - LOGIC_BAND) * vddl, 1, np.where(values < LOGIC_BAND * vddl, 0, -1))


def crossing(t, y, level_, start, end):
    """First time in [start, end] at which y rises through level_, or None."""
    inside = np.nonzero((t >= start) & (t <= end))[0]
    for k in inside:
        if k > 0 and y[k - 1] <= level_ < y[k]:
            return t[k - 1] + (level_ - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1])
    return None


def check_sequence(t, outputs, timeline, vddl, phases=PHASES):
    """One result a window: None when every settled point matches the reference, else the first mismatch."""
    decoded = np.stack([bits(outputs[:, k], vddl) for k in range(3)], axis=1)
    results = []
    for k, (name, start, _, _) in enumerate(phases):
        window_end = phases[k + 1][1] * 1e-9 if k + 1 < len(phases) else np.inf
        failure = None
        for begin, end, state in timeline:
            if state is None or end <= start * 1e-9 or begin >= window_end:
                continue
            low, high = max(begin, start * 1e-9) + SETTLED, min(end, window_end) - GUARD
            points = np.nonzero((t >= low) & (t <= high))[0]
            if high > low and points.size == 0:
                raise measure.MeasureError(f"seq_bench: no simulated point in {low * 1e6:.4f} to {high * 1e6:.4f} us")
            wrong = points[np.any(decoded[points] != OUTPUTS[state], axis=1)]
            if wrong.size:
                seen = " ".join(f"{n} {'x' if b < 0 else b}" for n, b in zip(NAMES, decoded[wrong[0]]))
                want = " ".join(f"{n} {b}" for n, b in zip(NAMES, OUTPUTS[state]))
                failure = f"at {t[wrong[0]] * 1e6:.4f} us expected {state} ({want}), saw {seen}"
                break
        results.append((name, failure))
    return results


def check_levels(t, outputs, vddl):
    """Every point of every output at a logic level, apart from the 5 ns after an output edge."""
    decoded = np.stack([bits(outputs[:, k], vddl) for k in range(3)], axis=1)
    for k, name in enumerate(NAMES):
        changes = t[1:][np.diff(decoded[:, k]) != 0]
        for index in np.nonzero(decoded[:, k] < 0)[0]:
            if not np.any((changes <= t[index] + SETTLED) & (changes >= t[index] - SETTLED)):
                return f"{name} at {outputs[index, k]:.3f} V at {t[index] * 1e6:.4f} us"
    return None


def window(t, start, end):
    points = np.nonzero((t >= start) & (t <= end))[0]
    if points.size == 0:
        raise measure.MeasureError(f"seq_bench: no simulated point in {start * 1e6:.4f} to {end * 1e6:.4f} us")
    return points


def check_mid_rail(t, out, timeline, vdd):
    worst, where = 0.0, None
    for start, end, state in runs(timeline):
        if state == START and end - start > MID_DELAY:
            points = window(t, start + MID_DELAY, end - GUARD)
            k = points[np.argmax(np.abs(out[points] - vdd / 2))]
            if abs(out[k] - vdd / 2) >= worst:
                worst, where = abs(out[k] - vdd / 2), t[k]
    if where is None:
        raise measure.MeasureError("seq_bench: no START long enough to judge the clamp")
    return worst <= MID_TOLERANCE, f"output {worst * 1e3:.2f} mV from mid-rail at worst ({where * 1e6:.4f} us)"


def check_power_down(t, out, timeline):
    worst, where = -np.inf, None
    for start, end, state in runs(timeline):
        if state == OFF and end - start > OFF_DELAY:
            points = window(t, start + OFF_DELAY, end - GUARD)
            k = points[np.argmax(out[points])]
            if out[k] >= worst:
                worst, where = out[k], t[k]
    if where is None:
        raise measure.MeasureError("seq_bench: no OFF long enough to judge the pull-down")
    return worst <= OFF_LIMIT, f"output {worst * 1e3:.2f} mV at worst in power-down ({where * 1e6:.4f} us)"


def check_ready(t, out, ready, timeline, vdd, vddl):
    worst, where = 0.0, None
    for start, end, state in runs(timeline):
        if state != RUN or end - start < LEAST_RUN:
            continue
        rise = crossing(t, ready, vddl / 2, start - READY_WINDOW, start + READY_WINDOW)
        if rise is None:
            return False, f"ready did not rise at {start * 1e6:.4f} us"
        final = float(np.mean(out[window(t, end - FINAL_WINDOW, end - GUARD)]))
        step = final - vdd / 2
        if abs(step) < LEAST_STEP:
            return False, f"output {step * 1e3:.1f} mV from mid-rail in RUN at {end * 1e6:.4f} us"
        error = abs(float(np.interp(rise, t, out)) - final) / abs(step)
        if where is None or error >= worst:
            worst, where = error, rise
    if where is None:
        raise measure.MeasureError("seq_bench: no RUN long enough to judge ready")
    seen = f"output {worst * 100:.3f} % of its step from final when ready rose, at worst ({where * 1e6:.4f} us)"
    return worst <= READY_BAND, seen


def check(t, data, vdd, vddl, timeline):
    """Every named check as (name, passed, what was seen)."""
    outputs, out = data[:, 3:6], data[:, 6]
    results = [(name, failure is None, failure or "as the reference")
               for name, failure in check_sequence(t, outputs, timeline, vddl)]
    levels = check_levels(t, outputs, vddl)
    results.append(("levels", levels is None, levels or "every output at a logic level"))
    results.append(("mid_rail", *check_mid_rail(t, out, timeline, vdd)))
    results.append(("power_down", *check_power_down(t, out, timeline)))
    results.append(("ready_settled", *check_ready(t, out, data[:, 5], timeline, vdd, vddl)))
    return results


def pwl(steps, vddl):
    points = [f"0 {steps[0][1] * vddl:g}"]
    for start, value in steps[1:]:
        before = level(steps, start * 1e-9 - 1e-12)
        points.append(f"{start}n {before * vddl:g} {start + RAMP * 1e9:g}n {value * vddl:g}")
    return "pwl(" + " ".join(points) + ")"


def deck(vdd, vddl):
    drive = " ".join(f"{name}={value}" for name, value in DRIVE.items())
    return f"""seq_bench: camdcc_seq co-simulated with the camdcc model
.param vdd={vdd} vddl={vddl}
.param {drive} ac1=0 amp1=0 f1=100k
.include {ROOT}/benches/lib/drive.inc

vdd vdd 0 {{vdd}}
vddl vddl 0 {{vddl}}
vvb vb_src 0 0.8
rvb vb_src vb 1k
* about 10 uA into iref while enabled
riref vdd iref 280k
cload out 0 2p

vclk clk 0 pulse(0 {{vddl}} 50n 2n 2n 48n 100n)
vrst rst_n 0 {pwl(RST_N, vddl)}
vpd pd 0 {pwl(PD, vddl)}

* one threshold at vddl/2, so a clock edge passes no X
aseq_in [clk rst_n pd] [d_clk d_rst_n d_pd] seq_in
.model seq_in adc_bridge(in_low={{0.5*vddl}} in_high={{0.5*vddl}} rise_delay=50p fall_delay=50p)
aseq [d_clk d_rst_n d_pd] [d_en d_clamp d_ready] seq
.model seq d_cosim(simulation="ivlng" sim_args=["./camdcc_seq"])
* an unknown from the logic drives half of vddl, which the level check catches
aseq_out [d_en d_clamp d_ready] [en clamp ready] seq_out
.model seq_out dac_bridge(out_low=0 out_high={{vddl}} out_undef={{0.5*vddl}} t_rise=0.3n t_fall=0.3n)

ndut vdd 0 vddl in1 in2 in3 in4 wp1 wp2 wp3 wp4 wn1 wn2 wn3 wn4 vb iref en clamp out camdcc
.model camdcc camdcc_va

.control
pre_osdi camdcc.osdi
set num_threads=1
tran 1n {STOP * 1e6:g}u 0 2n
wrdata seq_bench.txt v(clk) v(rst_n) v(pd) v(en) v(clamp) v(ready) v(out)
.endc
.end
"""


def load_error(text):
    """The first line of an ngspice log that says a co-simulated or compiled model was not loaded, or None."""
    for line in text.splitlines():
        if any(words in line.lower() for words in LOAD_ERRORS):
            return line.strip()
    return None


def watch(folder, deck_name, time_limit=TIME_LIMIT):
    """Run ngspice on a deck in its folder, stopping it at once on a load error or after the time limit."""
    log_path = os.path.join(folder, "ngspice.log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    start = time.monotonic()
    try:
        while True:
            status = process.poll()
            with open(log_path, errors="replace") as handle:
                error = load_error(handle.read())
            if error:
                raise measure.MeasureError(f"the co-simulation did not load ({error}), run stopped")
            if status is not None:
                break
            if time.monotonic() - start > time_limit:
                raise measure.MeasureError(f"ngspice still running after {time_limit:.0f} s, run stopped")
            time.sleep(POLL)
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
    if status != 0:
        raise measure.MeasureError(f"ngspice exited with status {status} (ngspice.log)")


def simulate(folder, vdd, vddl):
    os.makedirs(folder, exist_ok=True)
    for name in ("seq_bench.txt", "camdcc_seq", "camdcc.osdi"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))

    # ngspice lowercases d_cosim's arguments, so the deck names every file by a lowercase name in its folder
    steps = [
        ["iverilog", "-g2012", "-o", "camdcc_seq", f"{ROOT}/rtl/camdcc_seq.sv"],
        ["openvaf", f"{ROOT}/model/camdcc.va", "-o", "camdcc.osdi"],
    ]
    with open(os.path.join(folder, "build.log"), "w") as log:
        for command in steps:
            subprocess.run(command, cwd=folder, check=True, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "seq_bench.sp"), "w") as handle:
        handle.write(deck(vdd, vddl))
    watch(folder, "seq_bench.sp")


def read(path):
    t, data = measure.read_columns(path, 7)
    if t[-1] < STOP * (1 - 1e-6):
        raise measure.MeasureError(f"{path}: the transient stops at {t[-1] * 1e6:.4f} us")
    return t, data


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "seq_bench")
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.2"))
    try:
        timeline = reference(RST_N, PD, STOP)
        validate(timeline)
        simulate(folder, vdd, vddl)
        t, data = read(os.path.join(folder, "seq_bench.txt"))
        results = check(t, data, vdd, vddl, timeline)
    except (measure.MeasureError, subprocess.CalledProcessError, OSError) as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1
    for name, passed, seen in results:
        print(f"seq_bench: {'ok    ' if passed else 'FAILED'} {name}: {seen}")
    print(f"failures = {sum(not passed for _, passed, _ in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
