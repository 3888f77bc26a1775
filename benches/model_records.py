"""Records over the Verilog-A model: linearity of the weighted sum and the spectrum of one channel.

Each corner's parameters are the figures that the model bench printed in build/records/model_CORNER.
Usage: python3 benches/model_records.py linearity|spectrum CORNER..."""

import glob
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

import measure
import model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FITS = os.path.join(ROOT, "build", "records")
OUTPUT = os.path.join(ROOT, "records")
WORK = os.path.join(ROOT, "build", "records", "model_records")

FIGURES = ("agree_pct", "g_v", "vos_mv", "a3_v", "pole_mhz", "fs_v")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# Linearity patterns: channel i's input is B + a_i x and its weight b_i w, with x and w swept over a grid.
PATTERNS = (
    ("one channel", (1, 0, 0, 0), (1, 0, 0, 0)),
    ("four alike", (1, 1, 1, 1), (1, 1, 1, 1)),
    ("two against two", (1, 1, 1, 1), (1, 1, -1, -1)),
    ("mixed inputs", (1, -0.5, 0.5, 1), (1, 1, 1, 1)),
    ("mixed inputs and weights", (1, 0.5, -0.5, -1), (1, -0.5, 0.5, -1)),
)
GRID = 41

# spectrum: one channel at full weight, 100 kHz, coherent over the last periods of the record
FREQUENCY = 100e3
LEVELS_VPP = (1.0, 0.5, 0.25, 0.1)
SETTLE_PERIODS = 8
PERIODS = 64
TIME_STEP = 5e-9
REPORTED_DB = -150.0


def read_figures(text, source):
    """The model bench's figures from its printed "name = value" lines; each must be there once, finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match[1] not in FIGURES:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise measure.MeasureError(f"{source}: {match[1]} = {match[2]} is not a number") from None
        if not math.isfinite(value):
            raise measure.MeasureError(f"{source}: {match[1]} is not finite")
        if match[1] in found:
            raise measure.MeasureError(f"{source}: {match[1]} printed twice")
        found[match[1]] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise measure.MeasureError(f"{source}: no {', '.join(missing)}")
    return found


def fit(corner):
    """The figures of the model bench's run at a corner, from its command log."""
    logs = glob.glob(os.path.join(FITS, f"model_{corner}", "spec", "model", "*", "command.log"))
    if len(logs) != 1:
        raise measure.MeasureError(f"{corner}: expected one model bench run in build/records/model_{corner}, "
                                   f"found {len(logs)}")
    with open(logs[0]) as handle:
        return read_figures(handle.read(), logs[0])


def corner_supplies(corner):
    with open(os.path.join(ROOT, "signoff", "corners.toml"), "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    for entry in corners:
        if entry["name"] == corner:
            return float(entry["vdd"]), float(entry.get("params", {}).get("vddl", 1.2))
    raise measure.MeasureError(f"no corner {corner} in signoff/corners.toml")


def parameters(figures):
    return {"g": figures["g_v"], "vos": figures["vos_mv"] * 1e-3, "a3": figures["a3_v"],
            "fp": figures["pole_mhz"] * 1e6}


def bench(title, vdd, vddl, card, drive, analysis, columns, output):
    """A deck around the model alone: supplies, B through 1 kOhm, 10 uA into iref, 2 pF on out."""
    values = " ".join(f"{name}={value:.9g}" for name, value in card.items())
    lines = [
        title,
        f".param vdd={vdd} vddl={vddl}",
        "vdd vdd 0 {vdd}",
        "vddl vddl 0 {vddl}",
        "iref 0 iref 10u",
        "vvb_src vb_src 0 0.8",
        "rvb vb_src vb 1k",
        "ven en_src 0 {vddl}",
        "vclamp clamp_src 0 0",
        "ren en_src en 2k",
        "rclamp clamp_src clamp 2k",
        "cload out 0 2p",
        "ndut vdd 0 vddl in1 in2 in3 in4 wp1 wp2 wp3 wp4 wn1 wn2 wn3 wn4 vb iref en clamp out camdcc_fit",
        f".model camdcc_fit camdcc_va {values}",
        *drive,
        ".option reltol=1e-6 abstol=1e-15 vntol=1e-9",
        ".control",
        f"pre_osdi {model.OSDI}",
        "set num_threads=1",
        analysis,
        f"wrdata {output} " + " ".join(columns),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(deck, name):
    os.makedirs(WORK, exist_ok=True)
    with open(os.path.join(WORK, name + ".sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=WORK, capture_output=True, text=True, timeout=600)
    with open(os.path.join(WORK, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or model.failures(result.stdout + result.stderr):
        raise measure.MeasureError(f"ngspice failed on {name}.sp, see {os.path.join(WORK, name + '.log')}")


def linearity_drive(inputs, weights):
    """Inputs and weights from two swept sources, x (V from B) and w, each through 1 kOhm."""
    lines = ["vx xs 0 0", "vw ws 0 0"]
    for channel in range(4):
        n = channel + 1
        a, b = inputs[channel], weights[channel]
        lines += [
            f"bin{n} in{n}_src 0 v = 0.8 + {a:g} * v(xs)",
            f"rin{n} in{n}_src in{n} 1k",
            f"bwp{n} wp{n}_src 0 v = 2.75 + {0.25 * b:g} * v(ws)",
            f"bwn{n} wn{n}_src 0 v = 2.75 - {0.25 * b:g} * v(ws)",
            f"rwp{n} wp{n}_src wp{n} 1k",
            f"rwn{n} wn{n}_src wn{n} 1k",
        ]
    return lines


def linearity_errors(sums, outputs, vdd, gain, scale):
    """Worst error against the ideal bilinear sum V_mid + G s, and against the best-fit line, in % of FS."""
    sums = np.asarray(sums, float)
    outputs = np.asarray(outputs, float)
    if scale <= 0:
        raise measure.MeasureError("linearity: full scale must be positive")
    ideal = np.max(np.abs(outputs - (vdd / 2 + gain * sums))) / scale * 100
    if np.ptp(sums) > 0:
        line, _, _ = measure.fit_weighted_sum(sums, outputs, scale)
    else:
        # a pattern whose sum is zero everywhere: the best line is a constant
        line = np.max(np.abs(outputs - np.mean(outputs))) / scale * 100
    return float(ideal), float(line)


def linearity(corners):
    rows = []
    step = 1.0 / (GRID - 1)
    for corner in corners:
        figures = fit(corner)
        vdd, vddl = corner_supplies(corner)
        card = parameters(figures)
        for number, (name, inputs, weights) in enumerate(PATTERNS):
            output = f"linearity_{corner}_{number}.txt"
            deck = bench(f"linearity: model at {corner}, {name}", vdd, vddl, card, linearity_drive(inputs, weights),
                         f"dc vx -0.5 0.5 {step:g} vw -1 1 {2 * step:g}", ["v(out)", "v(xs)", "v(ws)"], output)
            run(deck, f"linearity_{corner}_{number}")
            _, data = measure.read_columns(os.path.join(WORK, output), 3)
            if data.shape[0] != GRID * GRID:
                raise measure.MeasureError(f"{output}: {data.shape[0]} points, expected {GRID * GRID}")
            x, w = data[:, 1], data[:, 2]
            sums = w * x * float(np.dot(inputs, weights))
            ideal, line = linearity_errors(sums, data[:, 0], vdd, figures["g_v"], figures["fs_v"])
            rows.append((corner, name, data.shape[0], figures, ideal, line))
    return rows


def write_linearity(rows, corners):
    path = os.path.join(OUTPUT, "linearity.csv")
    with open(path, "w") as handle:
        handle.write(f"# made by make linearity: signoff sim signoff/camdcc.toml model --corner C "
                     f"--out build/records/model_C for C in {' '.join(corners)}, then "
                     f"python3 benches/model_records.py linearity {' '.join(corners)}\n")
        handle.write("# Verilog-A model with each corner's fitted parameters, inputs and weights through 1 kOhm; "
                     f"x and w each on a {GRID}-point grid; errors in % of the corner's transistor full scale. "
                     "The sum is taken at the sources, and g at the pins, so err_ideal_pct holds the 1.5 % "
                     "that the 1 kOhm sources lose into the inputs' 66.7 kOhm\n")
        handle.write("corner,pattern,points,g_v,vos_mv,a3_v,fs_v,err_ideal_pct,err_line_pct\n")
        for corner, name, points, figures, ideal, line in rows:
            handle.write(f"{corner},{name},{points},{figures['g_v']:.5g},{figures['vos_mv']:.4g},"
                         f"{figures['a3_v']:.4g},{figures['fs_v']:.4g},{ideal:.4f},{line:.4f}\n")
    return path


def spectrum_drive(amplitude):
    lines = [f"vin1 in1_src 0 dc 0.8 sin(0.8 {amplitude:g} {FREQUENCY:g})", "rin1 in1_src in1 1k"]
    for n in (2, 3, 4):
        lines += [f"vin{n} in{n}_src 0 0.8", f"rin{n} in{n}_src in{n} 1k"]
    for n in (1, 2, 3, 4):
        high, low = (3.0, 2.5) if n == 1 else (2.75, 2.75)
        lines += [f"vwp{n} wp{n}_src 0 {high}", f"vwn{n} wn{n}_src 0 {low}",
                  f"rwp{n} wp{n}_src wp{n} 1k", f"rwn{n} wn{n}_src wn{n} 1k"]
    return lines


def spectrum_levels(corner, card, vdd, vddl, tag):
    """THD and harmonics 2 to 5 (dB against the fundamental) at each level."""
    stop = (SETTLE_PERIODS + PERIODS) / FREQUENCY
    results = []
    for level in LEVELS_VPP:
        name = f"spectrum_{corner}_{tag}_{level:g}".replace(".", "p")
        deck = bench(f"spectrum: model at {corner}, {level:g} Vpp", vdd, vddl, card, spectrum_drive(level / 2),
                     f"tran {TIME_STEP:g} {stop:g} 0 {TIME_STEP:g}\nlinearize v(out)", ["v(out)"], name + ".txt")
        run(deck, name)
        t, data = measure.read_columns(os.path.join(WORK, name + ".txt"), 1)
        amplitudes = measure.harmonics(t, data[:, 0], FREQUENCY, PERIODS, count=5)
        thd_db, _, _ = measure.thd(t, data[:, 0], FREQUENCY, PERIODS, count=5)
        floor = 1e-15 * amplitudes[0]
        harmonics = [20 * math.log10(max(value, floor) / amplitudes[0]) for value in amplitudes[1:]]
        results.append((level, float(amplitudes[0]), thd_db, harmonics))
    return results


def spectrum(corners):
    rows = []
    for corner in corners:
        figures = fit(corner)
        vdd, vddl = corner_supplies(corner)
        card = parameters(figures)
        for level, fundamental, thd_db, harmonics in spectrum_levels(corner, card, vdd, vddl, "fit"):
            rows.append((corner, "fitted", level, fundamental, thd_db, harmonics))
        # The same record with no cubic term gives the floor of the simulation and the FFT.
        for level, fundamental, thd_db, harmonics in spectrum_levels(corner, card | {"a3": 0.0}, vdd, vddl, "floor")[:1]:
            rows.append((corner, "a3 = 0 (floor)", level, fundamental, thd_db, harmonics))
    return rows


def decibels(value):
    return f"<{REPORTED_DB:g}" if value < REPORTED_DB else f"{value:.1f}"


def write_spectrum(rows, corners):
    path = os.path.join(OUTPUT, "spectrum.csv")
    with open(path, "w") as handle:
        handle.write(f"# made by make spectrum: signoff sim signoff/camdcc.toml model --corner C "
                     f"--out build/records/model_C for C in {' '.join(corners)}, then "
                     f"python3 benches/model_records.py spectrum {' '.join(corners)}\n")
        handle.write(f"# Verilog-A model with each corner's fitted parameters; in1 a {FREQUENCY / 1e3:g} kHz sine "
                     f"through 1 kOhm at full weight, the other channels at zero weight; {PERIODS} periods after "
                     f"{SETTLE_PERIODS}, {TIME_STEP * 1e9:g} ns steps. The model has no even-order term, so its THD is the "
                     "fitted cubic term's HD3 alone; the transistors' THD is the thd bench's. Levels below "
                     f"{REPORTED_DB:g} dB are not resolved.\n")
        handle.write("corner,model,level_vpp,fundamental_v,thd_db,h2_db,h3_db,h4_db,h5_db\n")
        for corner, kind, level, fundamental, thd_db, harmonics in rows:
            handle.write(f"{corner},{kind},{level:g},{fundamental:.5f},{decibels(thd_db)},"
                         + ",".join(decibels(value) for value in harmonics) + "\n")
    return path


def main():
    if len(sys.argv) < 3 or sys.argv[1] not in ("linearity", "spectrum"):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    corners = sys.argv[2:]
    try:
        if sys.argv[1] == "linearity":
            path = write_linearity(linearity(corners), corners)
        else:
            path = write_spectrum(spectrum(corners), corners)
    except (measure.MeasureError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    with open(path) as handle:
        print(handle.read(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
