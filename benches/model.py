"""Model bench: fit the Verilog-A model to the macro at the corner, then run both over the weighted-sum vectors.

Run by sign-off as a command bench: `python3 benches/model.py`."""

import math
import os
import re
import subprocess
import sys

import numpy as np

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(ROOT, "build", "model", "camdcc.osdi")

B = 0.8
GATE_CENTRE = 2.75
FULL_WEIGHT = 0.5
LEAST_ACTIVE_CURRENT = 300e-6

# the output range, from each rail, and the largest weighted sum (four full weights, inputs at 0.5 V)
RAIL_MARGIN = 0.3
FULL_SUM = 2.0

# The fit path moves all four channels together: the inputs from -0.5 to +0.5 V at full weight, the weights from
# +1 to -1 at +0.5 V, then the inputs back to -0.5 V at weight -1. It holds both signs of weight and input with
# no jump, and the sum covers -2 to 2 V three times.
FIT_STEPS = 40
FIT_POINTS = 3 * FIT_STEPS + 1

# the sixteen vectors of the mac bench: weights, then inputs (V from B)
VECTORS = (
    ((0, 0, 0, 0), (0, 0, 0, 0)),
    ((1, 1, 1, 1), (0.5, 0.5, 0.5, 0.5)),
    ((1, 1, 1, 1), (-0.5, -0.5, -0.5, -0.5)),
    ((-1, -1, -1, -1), (0.5, 0.5, 0.5, 0.5)),
    ((-1, -1, -1, -1), (-0.5, -0.5, -0.5, -0.5)),
    ((1, 0, 0, 0), (0.5, 0, 0, 0)),
    ((0, -1, 0, 0), (0, 0.5, 0, 0)),
    ((0, 0, 1, 0), (0, 0, -0.5, 0)),
    ((0, 0, 0, -1), (0, 0, 0, -0.5)),
    ((1, 1, 0, 0), (0.5, -0.5, 0, 0)),
    ((1, -1, 1, -1), (0.5, 0.5, 0.5, 0.5)),
    ((0.5, 0.5, 0.5, 0.5), (0.25, 0.25, 0.25, 0.25)),
    ((1, 0.5, -0.5, -1), (0.5, 0.25, -0.25, -0.5)),
    ((-0.5, 1, 0.5, -1), (0.25, -0.5, 0.5, 0.25)),
    ((1, 1, 1, 1), (0.25, 0.25, 0.25, 0.25)),
    ((-1, -1, -1, -1), (-0.25, -0.25, -0.25, -0.25)),
)
ZERO, FULL = 0, 1

# the small-signal point, as the bw bench holds it: channel 1 at full weight, every input at B
AC_POINT = ((1, 0, 0, 0), (0, 0, 0, 0))

# Between table entries the sweep steps in quarters, so that each jump between vectors is taken in small moves.
STEP = 0.25

# pin voltages written by both decks, in this order
PROBES = (["v(out)", "v(vb)"] + [f"v(in{i})" for i in range(1, 5)] + [f"v(wp{i})" for i in range(1, 5)]
          + [f"v(wn{i})" for i in range(1, 5)] + ["i(vdd)"])

# lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                     r"transient op|no such (command|vector)|unable to open|is not a valid .* line", re.I)


def table():
    """Weights and inputs at each index of the sweep: the fit sweep, the vectors, then the small-signal point."""
    entries = []
    for k in range(FIT_STEPS + 1):
        x = -0.5 + k / FIT_STEPS
        entries.append(((1, 1, 1, 1), (x, x, x, x)))
    for k in range(1, FIT_STEPS + 1):
        w = 1 - 2 * k / FIT_STEPS
        entries.append(((w, w, w, w), (0.5, 0.5, 0.5, 0.5)))
    for k in range(1, FIT_STEPS + 1):
        x = 0.5 - k / FIT_STEPS
        entries.append(((-1, -1, -1, -1), (x, x, x, x)))
    entries += list(VECTORS)
    entries.append(AC_POINT)
    return entries


def pwl_source(name, node, values):
    points = ", ".join(f"{index}, {value:.6g}" for index, value in enumerate(values))
    return f"{name} {node} 0 v = pwl(v(index), {points})"


def drive(entries):
    """Every input and weight gate from a table of the sweep index, each through 1 kOhm; in1 also carries the
    small-signal source."""
    lines = ["* weights and inputs as functions of the sweep index, each through 1 kOhm", "vindex index 0 0"]
    for channel in range(4):
        n = channel + 1
        inputs = [B + x[channel] for _, x in entries]
        highs = [GATE_CENTRE + FULL_WEIGHT / 2 * w[channel] for w, _ in entries]
        lows = [GATE_CENTRE - FULL_WEIGHT / 2 * w[channel] for w, _ in entries]
        lines += [
            pwl_source(f"bin{n}", f"in{n}_tab", inputs),
            f"vac{n} in{n}_src in{n}_tab dc 0 ac {1 if n == 1 else 0}",
            f"rin{n} in{n}_src in{n} 1k",
            pwl_source(f"bwp{n}", f"wp{n}_src", highs),
            f"rwp{n} wp{n}_src wp{n} 1k",
            pwl_source(f"bwn{n}", f"wn{n}_src", lows),
            f"rwn{n} wn{n}_src wn{n} 1k",
        ]
    return "\n".join(lines) + "\n"


def control(swept, output, small_signal):
    """Sweep the first `swept` entries of the table; the small-signal point is the entry after them."""
    lines = [".control", "set num_threads=1", f"dc vindex 0 {swept - 1} {STEP}", f"wrdata {output} " + " ".join(PROBES)]
    if small_signal:
        lines += [f"alter vindex dc = {swept}", "ac dec 40 1k 1g", "let gain = mag(v(out))", "wrdata ac.txt gain"]
    return lines + [".endc", ".end"]


def transistor_deck(folder, entries):
    lines = [
        "model: the macro over the fit sweep and the vectors, then its small-signal response",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {os.path.join(ROOT, 'spice', 'camdcc.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'lib', 'supplies.inc')}",
        f".include {os.path.join(ROOT, 'benches', 'lib', 'on.inc')}",
        ".include drive.inc",
        "* The direct Newton iteration of the macro's operating point fails at ss_cold after about 50 s, and",
        "* gmin stepping finds the point in seconds, so it is taken first.",
        ".option noopiter",
    ] + control(len(entries) - 1, "sweep_transistors.txt", True)
    write(folder, "transistors.sp", lines)


def model_deck(folder, entries, parameters):
    """The same bench around the Verilog-A model with the fitted parameters."""
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    lines = [
        "model: the Verilog-A model over the fit sweep and the vectors",
        f".include {os.environ['SIGNOFF_HEADER']}",
        ".subckt camdcc vdd vss vddl in1 in2 in3 in4 wp1 wp2 wp3 wp4 wn1 wn2 wn3 wn4 vb iref en clamp out",
        "nmodel vdd vss vddl in1 in2 in3 in4 wp1 wp2 wp3 wp4 wn1 wn2 wn3 wn4 vb iref en clamp out camdcc_fit",
        f".model camdcc_fit camdcc_va {values}",
        ".ends camdcc",
        f".include {os.path.join(ROOT, 'benches', 'lib', 'supplies.inc')}",
        "ven en_src 0 {vddl}",
        "vclamp clamp_src 0 0",
        "ren en_src en 2k",
        "rclamp clamp_src clamp 2k",
        ".include drive.inc",
    ] + control(len(entries) - 1, "sweep_model.txt", False)
    lines.insert(lines.index(".control") + 1, f"pre_osdi {OSDI}")
    write(folder, "model.sp", lines)


def write(folder, name, lines):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def failures(text):
    """The lines of an ngspice log that void its results, a failed or fallback operating point among them."""
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def ngspice(folder, deck):
    log = deck.replace(".sp", ".log")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=1500)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        raise measure.MeasureError(f"model: ngspice exited {result.returncode} on {deck}, see {log}")
    found = failures(text)
    if found:
        raise measure.MeasureError(f"model: {deck} failed ({found[0]}), see {log}")


def read_sweep(path, entries):
    """The probes at each whole index of a dc sweep that must have reached every entry."""
    index, data = measure.read_columns(path, len(PROBES))
    expected = int(round((entries - 1) / STEP)) + 1
    if index.size != expected:
        raise measure.MeasureError(f"{path}: {index.size} points, expected {expected}: the sweep stopped")
    whole = np.nonzero(np.abs(index - np.round(index)) < 1e-6)[0]
    if whole.size != entries or not np.array_equal(np.round(index[whole]), np.arange(entries)):
        raise measure.MeasureError(f"{path}: the sweep does not hold every index")
    return data[whole]


def weighted_sums(data):
    """sum w x from the pin voltages, as the model reads them."""
    vb = data[:, 1]
    inputs, highs, lows = data[:, 2:6], data[:, 6:10], data[:, 10:14]
    return np.sum((highs - lows) / FULL_WEIGHT * (inputs - vb[:, None]), axis=1)


def fit_odd(sums, outputs):
    """Least squares of V = c0 + g s + a3 s^3; returns c0, g, a3 and the worst residual in V."""
    sums = np.asarray(sums, float)
    outputs = np.asarray(outputs, float)
    if sums.size != outputs.size or sums.size < 4:
        raise measure.MeasureError("fit_odd: need four or more matching points")
    if not (np.all(np.isfinite(sums)) and np.all(np.isfinite(outputs))):
        raise measure.MeasureError("fit_odd: non-finite data")
    if np.unique(np.round(sums, 9)).size < 3:
        raise measure.MeasureError("fit_odd: the sums take fewer than three values")
    basis = np.column_stack([np.ones_like(sums), sums, sums ** 3])
    (c0, g, a3), *_ = np.linalg.lstsq(basis, outputs, rcond=None)
    residual = float(np.max(np.abs(outputs - basis @ np.array([c0, g, a3]))))
    return float(c0), float(g), float(a3), residual


def full_scale(outputs):
    """The output's move from the zero vector to four full weights with every input at +0.5 V."""
    value = float(outputs[FULL] - outputs[ZERO])
    if not math.isfinite(value) or value <= 0:
        raise measure.MeasureError(f"model: full scale {value:.4g} V is not positive")
    return value


def agreement(model, transistors, scale):
    """Worst |V_model - V_transistor| in % of full scale, and the vector where it is."""
    model = np.asarray(model, float)
    transistors = np.asarray(transistors, float)
    if model.size == 0 or model.size != transistors.size:
        raise measure.MeasureError("agreement: the two runs hold different vectors")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise measure.MeasureError("agreement: non-finite data")
    if not scale > 0:
        raise measure.MeasureError("agreement: full scale must be positive")
    error = np.abs(model - transistors)
    worst = int(np.argmax(error))
    return float(error[worst] / scale * 100), worst


def model_output(parameters, supply, total):
    """The model's DC output at a weighted sum, from its equation."""
    return (supply / 2 + parameters["vos"] + parameters["g"] * total + parameters["a3"] * total ** 3)


def swing_margin(parameters, supply):
    """Least distance of the model's output at sums of +-2 V inside 0.3 V to vdd - 0.3 V; negative outside."""
    ends = [model_output(parameters, supply, total) for total in (FULL_SUM, -FULL_SUM)]
    return min(min(supply - RAIL_MARGIN - end, end - RAIL_MARGIN) for end in ends)


def pole(folder, gain):
    """-3 dB frequency of out against in1 at full weight, checked against the fitted gain."""
    f, data = measure.read_columns(os.path.join(folder, "ac.txt"), 1)
    response = data[:, 0]
    if not 0.5 * gain < response[0] < 2 * gain:
        raise measure.MeasureError(f"model: small-signal gain {response[0]:.4g} against the fitted {gain:.4g}: "
                                   "the macro is not biased at the small-signal point")
    return measure.bandwidth(f, response)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
        entries = table()
        with open(os.path.join(folder, "drive.inc"), "w") as handle:
            handle.write(drive(entries))

        # transistors: fit sweep, vectors and the small-signal point
        transistor_deck(folder, entries)
        ngspice(folder, "transistors.sp")
        data = read_sweep(os.path.join(folder, "sweep_transistors.txt"), len(entries) - 1)
        current = -data[:, 14]
        if np.min(current) < LEAST_ACTIVE_CURRENT:
            raise measure.MeasureError(f"model: {np.min(current):.3g} A from vdd, the macro is not biased")
        sums, outputs = weighted_sums(data), data[:, 0]
        c0, g, a3, residual = fit_odd(sums[:FIT_POINTS], outputs[:FIT_POINTS])
        vectors = slice(FIT_POINTS, FIT_POINTS + len(VECTORS))
        scale = full_scale(outputs[vectors])
        bandwidth = pole(folder, g)

        # model: the same sweep with the fitted parameters
        parameters = {"g": g, "vos": c0 - supply / 2, "a3": a3, "fp": bandwidth}
        model_deck(folder, entries, parameters)
        ngspice(folder, "model.sp")
        model = read_sweep(os.path.join(folder, "sweep_model.txt"), len(entries) - 1)
        agree, worst = agreement(model[vectors, 0], outputs[vectors], scale)
    except (measure.MeasureError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"worst agreement at vector {worst + 1}; fit residual {residual * 1e3:.2f} mV")
    print(f"agree_pct = {agree:.4f}")
    print(f"g_v = {g:.6g}")
    print(f"vos_mv = {parameters['vos'] * 1e3:.4f}")
    print(f"a3_v = {a3:.6g}")
    print(f"pole_mhz = {bandwidth / 1e6:.4f}")
    print(f"fs_v = {scale:.5f}")
    print(f"swing_mv = {swing_margin(parameters, supply) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
