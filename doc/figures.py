"""Makes the datasheet's PNGs in doc/figures/: they are this script's output, committed with it.

    python3 doc/figures.py RUNS OUT [NAME ...]

RUNS is the folder of signoff runs that `make figures` fills (build/records/figures), OUT the folder of
the PNGs, and NAME picks some of the figures (all by default).
"""

import io
import os
import re
import subprocess
import sys
import tempfile
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib import font_manager  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import post_mac  # noqa: E402
import post_offset  # noqa: E402
import post_wake  # noqa: E402

RECORDS = "records/camdcc_records.toml"
SIMULATED = "array, conveyor, buffers, level shifts and TIA extracted (capacitance only), other leaves schematic with wire loads"
BW_CORNERS = ("tt", "ss_cold", "ff_hot")
OFFSET_CORNERS = ("tt", "ff_hot")
OFFSET_SAMPLES = 30
MODEL_TEMPS = (0, 27, 100)
THD_AMPLITUDES = ("0.0625", "0.125", "0.25", "0.5")
THD_FREQUENCIES = (("100k", 100e3), ("300k", 300e3), ("1meg", 1e6))
CONFIGURATIONS = ("signoff/camdcc.limits.toml", "signoff/camdcc.toml")
DPI = 100
RIGHT_MARGIN = 1100


# ---- reading the runs ----

def run_folder(runs, run, bench, corner):
    """The folder of one bench at one corner in a signoff run that was written to RUNS/RUN."""
    folder = os.path.join(runs, run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise measure.MeasureError(f"{folder}: no such run")
    return folder


def sample_folders(runs, run, bench, corner, count):
    """The folders of samples 1..count of a mismatch run; any other count is an error."""
    parent = os.path.join(runs, run, "spec", bench)
    if not os.path.isdir(parent):
        raise measure.MeasureError(f"{parent}: no such run")
    pattern = re.compile(re.escape(corner) + r"_sample_(\d+)$")
    numbers = sorted(int(m.group(1)) for m in map(pattern.match, os.listdir(parent)) if m)
    if numbers != list(range(1, count + 1)):
        raise measure.MeasureError(f"{parent}: samples {numbers[:3]}.. ({len(numbers)}), expected 1..{count}")
    return [os.path.join(parent, f"{corner}_sample_{k}") for k in numbers]


def deck_parameters(folder):
    """Supply, logic supply and temperature that signoff wrote into a run's deck."""
    path = os.path.join(folder, "run.sp")
    if not os.path.exists(path):
        raise measure.MeasureError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for line in handle:
            m = re.match(r"\.param\s+(vdd|vddl)\s*=\s*(\S+)\s*$", line) or re.match(r"\.(temp)\s+(\S+)\s*$", line)
            if m:
                try:
                    values[m.group(1)] = float(m.group(2))
                except ValueError:
                    raise measure.MeasureError(f"{path}: {line.strip()}: not a number") from None
    if set(values) != {"vdd", "vddl", "temp"}:
        raise measure.MeasureError(f"{path}: no vdd, vddl or .temp line")
    return values


def row_bound(name, bound):
    """A row's min or max, from the macro's configuration and its locked limits."""
    for configuration in CONFIGURATIONS:
        with open(os.path.join(ROOT, configuration), "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                if row.get("name") == name:
                    if bound not in row:
                        raise measure.MeasureError(f"{configuration}: row {name} has no {bound}")
                    return float(row[bound])
    raise measure.MeasureError(f"no row named {name} in {', '.join(CONFIGURATIONS)}")


def printed(path, names):
    """The figures NAMES that a bench printed as "name = value" lines in PATH, each exactly once."""
    if not os.path.exists(path):
        raise measure.MeasureError(f"{path}: missing")
    found = {}
    with open(path) as handle:
        for line in handle:
            m = re.match(r"(\w+) = (\S+)\s*$", line)
            if m and m.group(1) in names:
                if m.group(1) in found:
                    raise measure.MeasureError(f"{path}: {m.group(1)} printed twice")
                try:
                    found[m.group(1)] = float(m.group(2))
                except ValueError:
                    raise measure.MeasureError(f"{path}: {line.strip()}: not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def offset_samples(runs, corner):
    """Output and input-referred offsets (mV) of every sample of the offset bench at one corner."""
    figures = [post_offset.figures(os.path.join(folder, "offset.txt"))
               for folder in sample_folders(runs, f"offset_{corner}", "offset", corner, OFFSET_SAMPLES)]
    out = np.array([values["out_mv"] for values in figures])
    inputs = np.array([[values[f"in{channel}_mv"] for channel in range(1, 5)] for values in figures])
    return out, inputs


def spread(values):
    """|mean| + 3 sigma, as the mismatch rows state it."""
    values = np.asarray(values, float)
    return abs(float(np.mean(values))) + 3 * float(np.std(values, ddof=1))


# ---- captions ----

def sim_caption(command, corners, *more):
    """Caption lines: the command of the runs, what was simulated and any notes."""
    if len(corners) == 1:
        run = f"{command} --corner {corners[0]}"
    else:
        run = f"{command} --corner C, for C = {', '.join(corners)}"
    return "\n".join([run, SIMULATED, *more])


def caption_strip(image, text, size=13):
    """The image with a white strip below it that carries the caption."""
    from PIL import Image, ImageDraw, ImageFont

    font = ImageFont.truetype(font_manager.findfont("DejaVu Sans"), size)
    lines = text.split("\n")
    height = image.height + 10 + len(lines) * (size + 5)
    framed = Image.new("RGB", (image.width, height), "white")
    framed.paste(image.convert("RGB"), (0, 0))
    draw = ImageDraw.Draw(framed)
    for k, line in enumerate(lines):
        draw.text((8, image.height + 6 + k * (size + 5)), line, fill="black", font=font)
    return framed


def save_png(image, path):
    image.quantize(colors=128).save(path, optimize=True)


def save_plot(fig, path, text):
    fig.text(0.01, 0.01, text, fontsize=7, va="bottom", ha="left")
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


# ---- figures from the simulations ----

def bandwidth(runs, path):
    fig, axis = plt.subplots(figsize=(7, 4.3))
    for corner in BW_CORNERS:
        f, data = measure.read_columns(os.path.join(run_folder(runs, corner, "bw", corner), "bw.txt"), 1)
        gain = data[:, 0]
        mhz = measure.bandwidth(f, gain) / 1e6
        axis.semilogx(f, 20 * np.log10(gain), label=f"{corner}: -3 dB at {mhz:.2f} MHz")
    least = row_bound("bw", "min")
    axis.axvline(least * 1e6, color="grey", linestyle=":", label=f"{least:g} MHz, the specification's least")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("out / in1 (dB)")
    axis.set_title("Small-signal response, in1 to out at full weight, 2 pF load")
    axis.set_ylim(-40, 0)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    fig.subplots_adjust(bottom=0.2)
    save_plot(fig, path, sim_caption(f"signoff sim {RECORDS} bw --samples 0", BW_CORNERS))


def wake(runs, path):
    folder = run_folder(runs, "tt", "wake", "tt")
    supplies = deck_parameters(folder)
    record = os.path.join(folder, "wake.txt")
    values = post_wake.figures(record, supplies["vdd"], supplies["vddl"])
    t, data = measure.read_columns(record, post_wake.COLUMNS)
    out, vmid, pd, clamp, en, ready = (data[:, k] for k in range(6))
    released = post_wake.crossing(t, pd, supplies["vddl"] / 2, rising=False)
    us = t * 1e6

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.2), sharex=True, height_ratios=(3, 2))
    top.plot(us, out, label="out")
    top.plot(us, vmid, label="vmid")
    top.axvline((released + values["wake_us"] * 1e-6) * 1e6, color="grey", linestyle=":",
                label=f"out within 1 % after {values['wake_us']:.2f} us")
    top.set_ylabel("V")
    top.set_title("Wake-up from pd falling, three channels at +0.5 V and full weight (tt)")
    top.legend(fontsize=8)
    top.grid(True, alpha=0.3)
    for k, (name, trace) in enumerate((("pd", pd), ("en", en), ("clamp", clamp), ("ready", ready))):
        bottom.plot(us, trace / supplies["vddl"] + 1.5 * (3 - k))
        bottom.text(us[0], 1.5 * (3 - k) + 0.3, name, fontsize=8)
    bottom.set_yticks([])
    bottom.set_xlabel("time (us)")
    fig.subplots_adjust(bottom=0.16, hspace=0.08)
    save_plot(fig, path, sim_caption(f"signoff sim {RECORDS} wake --samples 0", ("tt",),
                                     "sequencer co-simulated in Icarus"))


def transfer(runs, path):
    record = os.path.join(run_folder(runs, "tt", "mac", "tt"), "mac.txt")
    sums, outputs = post_mac.samples(record)[:2]
    values = post_mac.figures(record)
    error, gain, offset = measure.fit_weighted_sum(sums, outputs, values["fs_v"])
    line = np.linspace(sums.min(), sums.max(), 2)

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.2), sharex=True, height_ratios=(3, 2))
    top.plot(line, offset + gain * line, color="grey", label=f"best fit: {offset:.3f} V + {gain:.3f} x sum")
    top.plot(sums, outputs, "o", label="out, 16 vectors")
    top.set_ylabel("out (V)")
    top.set_title("DC weighted sum at tt")
    top.legend(fontsize=8)
    top.grid(True, alpha=0.3)
    bottom.plot(sums, (outputs - offset - gain * sums) / values["fs_v"] * 100, "o")
    bottom.axhline(0, color="grey")
    bottom.set_ylabel("error (% FS)")
    bottom.set_xlabel("ideal sum of w_i x_i (V)")
    bottom.set_title(f"worst {error:.2f} % of full scale ({values['fs_v']:.3f} V)", fontsize=9)
    bottom.grid(True, alpha=0.3)
    fig.subplots_adjust(bottom=0.16, hspace=0.25)
    save_plot(fig, path, sim_caption(f"signoff sim {RECORDS} mac --samples 0", ("tt",),
                                     "sequencer co-simulated in Icarus"))


def gain_temperature(runs, path):
    fig, axis = plt.subplots(figsize=(7, 4.3))
    for corner in BW_CORNERS:
        gains = []
        for temp in MODEL_TEMPS:
            folder = run_folder(runs, f"model_{corner}", "model", f"{corner}_temp_{float(temp):.1f}")
            gains.append(printed(os.path.join(folder, "command.log"), ("g_v",))["g_v"])
        supplies = deck_parameters_of_model(folder)
        axis.plot(MODEL_TEMPS, gains, "o-", label=f"{corner.split('_')[0]} process, {supplies:g} V")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("G (V/V per unit weight)")
    axis.set_title("Gain against temperature, fitted to the transistors at each process corner")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    fig.subplots_adjust(bottom=0.22)
    save_plot(fig, path, sim_caption(f"signoff sim {RECORDS} model --samples 0 --at temp=0,27,100",
                                     BW_CORNERS, "G is the model bench's least-squares fit of the DC weighted sum"))


def deck_parameters_of_model(folder):
    """The supply of a model bench run, from the header that signoff wrote for it."""
    path = os.path.join(folder, "header.spice")
    if not os.path.exists(path):
        raise measure.MeasureError(f"{path}: missing")
    with open(path) as handle:
        values = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", handle.read(), re.M)
    if not values:
        raise measure.MeasureError(f"{path}: no vdd")
    try:
        return float(values[-1])
    except ValueError:
        raise measure.MeasureError(f"{path}: vdd {values[-1]} is not a number") from None


def distortion(runs, path):
    names = ("thd_db", "h2_db", "h3_db")
    by_level = [printed(os.path.join(run_folder(runs, "thd_level", "thd", f"tt_amp1_{amplitude}"), "post.log"),
                        names) for amplitude in THD_AMPLITUDES]
    by_frequency = [printed(os.path.join(run_folder(runs, "thd_frequency", "thd", f"tt_f1_{label}"), "post.log"),
                            names) for label, _ in THD_FREQUENCIES]
    levels = [2 * float(amplitude) for amplitude in THD_AMPLITUDES]
    frequencies = [frequency for _, frequency in THD_FREQUENCIES]
    most = row_bound("thd", "max")

    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 4.4), sharey=True)
    for axis, x, values in ((left, levels, by_level), (right, frequencies, by_frequency)):
        for name, label in zip(names, ("THD", "HD2", "HD3")):
            axis.semilogx(x, [value[name] for value in values], "o-", label=label)
        axis.axhline(most, color="grey", linestyle=":", label=f"{most:g} dB, the specification's most")
        axis.grid(True, which="both", alpha=0.3)
    left.set_xticks(levels, [f"{level:g}" for level in levels])
    left.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    left.set_xlabel("input level (Vpp), 100 kHz")
    left.set_ylabel("dB")
    left.legend(fontsize=8)
    right.set_xlabel("frequency (Hz), 1 Vpp")
    fig.suptitle("Distortion, one channel at full weight through 1 kOhm (tt)")
    fig.subplots_adjust(bottom=0.24)
    save_plot(fig, path, "\n".join([
        f"signoff sim {RECORDS} thd --corner tt --samples 0 --at amp1=0.0625,0.125,0.25,0.5 (left), "
        "--at f1=100k,300k,1meg (right)", SIMULATED]))


def offset(runs, path):
    samples = {corner: offset_samples(runs, corner) for corner in OFFSET_CORNERS}
    out_bins = np.histogram_bin_edges(np.concatenate([out for out, _ in samples.values()]), bins=12)
    in_bins = np.histogram_bin_edges(np.concatenate([inputs.ravel() for _, inputs in samples.values()]), bins=16)
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 4.4))
    for corner, (out, inputs) in samples.items():
        left.hist(out, bins=out_bins, alpha=0.6, label=f"{corner}: |mean| + 3 sigma {spread(out):.1f} mV")
        right.hist(inputs.ravel(), bins=in_bins, alpha=0.6,
                   label=f"{corner}: worst channel {max(spread(inputs[:, k]) for k in range(4)):.1f} mV")
    for axis, limit in ((left, row_bound("out_offset", "max")), (right, row_bound("in1_offset", "max"))):
        axis.axvline(-limit, color="grey", linestyle=":")
        axis.axvline(limit, color="grey", linestyle=":")
        axis.set_ylabel("samples")
        axis.legend(fontsize=7)
    left.set_xlabel("output offset against vdd/2 (mV)")
    left.set_title("Output at zero sum", fontsize=10)
    right.set_xlabel("input-referred offset, four channels (mV)")
    right.set_title("Channel offsets", fontsize=10)
    fig.subplots_adjust(bottom=0.26, wspace=0.3)
    save_plot(fig, path, sim_caption(f"signoff sim {RECORDS} offset --samples {OFFSET_SAMPLES} -j 2",
                                     OFFSET_CORNERS,
                                     f"{OFFSET_SAMPLES} fixed-seed mismatch samples a corner; "
                                     "dotted lines at the rows' limits"))


# ---- drawn blocks and schematics ----

def schematic_box(path):
    """Rough extent of an xschem schematic in its own units: instances, wires and texts."""
    xs, ys = [], []
    with open(path) as handle:
        text = handle.read()
    for m in re.finditer(r"^C \{[^}]*\} (-?[\d.]+) (-?[\d.]+) ", text, re.M):
        x, y = float(m.group(1)), float(m.group(2))
        xs += [x - 80, x + 120]
        ys += [y - 60, y + 60]
    for m in re.finditer(r"^N (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) ", text, re.M):
        xs += [float(m.group(1)), float(m.group(3))]
        ys += [float(m.group(2)), float(m.group(4))]
    for m in re.finditer(r"^T \{([^}]*)\} (-?[\d.]+) (-?[\d.]+) \d \d ([\d.]+)", text, re.M):
        lines = m.group(1).split("\n")
        x, y, size = float(m.group(2)), float(m.group(3)), float(m.group(4))
        xs += [x, x + max(len(line) for line in lines) * size * 28]
        ys += [y, y + len(lines) * size * 50]
    if not xs:
        raise measure.MeasureError(f"{path}: no instance, wire or text")
    # the kit's resistor symbols print their value formula far to the right of the device
    return min(xs) - 40, min(ys) - 40, max(xs) + RIGHT_MARGIN, max(ys) + 40


def schematic(cell, path, width):
    """The leaf schematic as xschem prints it, on white, cropped to the drawing."""
    import cairosvg
    from PIL import Image, ImageChops

    sch = os.path.join(ROOT, "cells", f"{cell}.sch")
    x1, y1, x2, y2 = schematic_box(sch)
    scale = 3.0
    pixels = (int((x2 - x1) * scale), int((y2 - y1) * scale))
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "xschem", "xschemrc")
    with tempfile.TemporaryDirectory() as scratch:
        svg = os.path.join(scratch, f"{cell}.svg")
        command = ["xschem", "-q", "-x", "--rcfile", rc, "--tcl", "set dark_colorscheme 0", "--command",
                   f"xschem print svg {svg} {pixels[0]} {pixels[1]} {x1} {y1} {x2} {y2}; exit", sch]
        run = subprocess.run(command, cwd=scratch, capture_output=True, text=True,
                             env=dict(os.environ, PDK="ihp-sg13g2"))
        if run.returncode != 0 or not os.path.exists(svg):
            raise measure.MeasureError(f"xschem printed no {cell}.svg (exit {run.returncode}): {run.stderr[-300:]}")
        data = cairosvg.svg2png(url=svg, output_width=min(pixels[0], 2 * width), background_color="white")
    image = Image.open(io.BytesIO(data)).convert("RGB")
    box = ImageChops.difference(image, Image.new("RGB", image.size, "white")).getbbox()
    if box is None:
        raise measure.MeasureError(f"{cell}.sch printed blank")
    image = image.crop((max(box[0] - 20, 0), max(box[1] - 20, 0), box[2] + 20, box[3] + 20))
    if image.width > width:
        image = image.resize((width, round(image.height * width / image.width)), Image.LANCZOS)
    save_png(caption_strip(image, f"cells/{cell}.sch, the leaf schematic as drawn (xschem), "
                                  "netlisted by make cells"), path)


def layout(cell, path, size):
    """The drawn block with the kit's layer colours (layout/picture.py)."""
    from PIL import Image

    gds = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
    if not os.path.exists(gds):
        raise measure.MeasureError(f"{gds}: missing (make layout)")
    with tempfile.TemporaryDirectory() as scratch:
        png = os.path.join(scratch, f"{cell}.png")
        run = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "picture.py"), gds, png,
                              str(size[0]), str(size[1])], capture_output=True, text=True)
        if run.returncode != 0 or not os.path.exists(png):
            raise measure.MeasureError(f"picture.py made no {cell} picture: {run.stderr[-300:]}")
        image = Image.open(png).convert("RGB")
    save_png(caption_strip(image, f"{cell}, drawn by layout/{cell}.tcl (make layout), "
                                  f"build/layout/{cell}.gds in KLayout with the kit's layer colours"), path)


# each figure is a maker of one PNG from RUNS
FIGURES = {
    "bandwidth": lambda runs, path: bandwidth(runs, path),
    "wake": lambda runs, path: wake(runs, path),
    "transfer": lambda runs, path: transfer(runs, path),
    "offset": lambda runs, path: offset(runs, path),
    "gain-temperature": lambda runs, path: gain_temperature(runs, path),
    "distortion": lambda runs, path: distortion(runs, path),
    "mdcc-schematic": lambda runs, path: schematic("mdcc", path, 2000),
    "tia-schematic": lambda runs, path: schematic("tia", path, 3000),
    "array-layout": lambda runs, path: layout("array", path, (900, 520)),
    "mdcc-layout": lambda runs, path: layout("mdcc", path, (900, 600)),
    "half-layout": lambda runs, path: layout("half", path, (640, 880)),
    "inv-layout": lambda runs, path: layout("inv", path, (700, 740)),
    "lshift-layout": lambda runs, path: layout("lshift", path, (500, 540)),
    "tia-layout": lambda runs, path: layout("tia", path, (900, 840)),
}


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    runs, out, names = argv[1], argv[2], argv[3:] or list(FIGURES)
    unknown = [name for name in names if name not in FIGURES]
    if unknown:
        print(f"figures: no figure named {', '.join(unknown)}", file=sys.stderr)
        return 2
    os.makedirs(out, exist_ok=True)
    status = 0
    for name in names:
        path = os.path.join(out, f"{name}.png")
        try:
            FIGURES[name](runs, path)
        except (measure.MeasureError, KeyError, ValueError) as error:
            print(f"figures: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{path}: {os.path.getsize(path) // 1024} kB")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
