"""Sizing trials for the input buffers: one channel's half and inv with the array, X held at vb.

python3 benches/buf_trial.py [--seeds N] [--corners tt:27:3.3,ff:100:3.6] [--cells DIR] [DEVICE.key=value ...]
reads {half,inv,array}.spice from DIR (build/cells unless given), applies the edits to both buffers (M1.w=40u edits
M1 and M2 alike when given as PAIR.w=40u; MIRROR stands for M3 and M4) and prints each buffer's loop phase margin
at x = -0.5 and +0.5 V, then the buffers' offsets over fixed seeds at tt. An inv with a port named inn is the
follower of the tap between in and inn; any other inv inverts inn. Not a sign-off bench: the macro's own rows
judge."""

import argparse
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
CORNERS = {"tt": ("mos_tt", "res_typ", "cap_typ"), "ff": ("mos_ff", "res_bcs", "cap_bcs"),
           "ss": ("mos_ss", "res_wcs", "cap_wcs")}
GROUPS = {"PAIR": ("XM1", "XM2"), "MIRROR": ("XM3", "XM4")}
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck"] + [
    f"osdi {MODELS}/osdi/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]


def header(corner, mismatch, seed, temp, vdd):
    mos, res, cap = CORNERS[corner]
    tail = "_mismatch" if mismatch else ""
    return "\n".join([
        "buffer trial",
        f".lib {MODELS}/models/cornerMOShv.lib {mos}{tail}",
        f".lib {MODELS}/models/cornerRES.lib {res}{tail}",
        f".lib {MODELS}/models/cornerCAP.lib {cap}{tail}",
        f".option seed={seed} method=gear reltol=1e-4",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]) + "\n"


CELLS = os.path.join(ROOT, "build", "cells")


def cell(name, edits):
    text = open(os.path.join(CELLS, f"{name}.spice")).read()
    lines = []
    for line in text.splitlines():
        words = line.split()
        for device, key, value in edits:
            if words and words[0] in GROUPS.get(device, (device,)):
                line = re.sub(rf"\b{key}=\S+", f"{key}={value}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def ports(text, name):
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise measure.MeasureError(f"buf_trial: no subcircuit {name}")


def follower(text):
    return "inn" in ports(text, "inv")


def broken(text, name):
    """The cell as NAME_b, its loop broken at M1's gate with a probe (vloop, iloop), and the gate's old node."""
    text = text.replace(f".subckt {name} ", f".subckt {name}_b ")
    lines = text.splitlines()
    gate = None
    for number, line in enumerate(lines):
        if line.startswith("XM1 "):
            words = line.split()
            gate = words[2]
            words[2] = "lb"
            lines[number] = " ".join(words) + f"\nvloop lb {gate} dc 0 ac 0\niloop 0 {gate} dc 0 ac 0"
    if gate is None:
        raise measure.MeasureError(f"buf_trial: {name} has no XM1")
    return "\n".join(lines) + "\n", gate


def circuit(edits, probe=None):
    half, inv = cell("half", edits), cell("inv", edits)
    text = half + inv + cell("array", [])
    if probe:
        text += broken(half if probe == "half" else inv, probe)[0]
    first = "half_b" if probe == "half" else "half"
    second = "inv_b" if probe == "inv" else "inv"
    second_in = "in inn" if follower(inv) else "inn vb"
    # each buffer's feedback port on its output
    return text + f"""
vdd vdd 0 {{vdd}}
vb vb 0 0.8
vin in_src 0 0.8
rin in_src in 1k
ibh ibh 0 10u
ibi ibi 0 10u
ven en_h 0 {{vdd}}
venb en_hb 0 0
xh vdd 0 in vb inn inn ibh en_h en_hb {first}
xi vdd 0 {second_in} inp inp ibi en_h en_hb {second}
xa 0 inp vb vb vb inn vb vb vb wp wp wp wp wn wn wn wn x1 x2 array
cinn inn 0 40f
cinp inp 0 30f
vx1 x1 0 0.8
vx2 x2 0 0.8
vwp wp 0 3.0
vwn wn 0 2.5
"""


def ngspice(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=600)
    return result.stdout + result.stderr


def margin(folder, edits, probe, corner, temp, vdd, x):
    sweeps = {}
    prefix = f"x{probe[0]}"
    gate = broken(cell(probe, edits), probe)[1]
    outside = {"out": "inn" if probe == "half" else "inp", "in": "in", "inn": "inn", "vb": "vb"}
    outside["fb"] = outside["out"]
    node = outside[gate] if gate in ports(cell(probe, edits), probe) else f"{prefix}.{gate}"
    for mode in ("v", "i"):
        control = [
            ".control",
            f"alter vin dc = {0.8 + x}",
            f"alter @v.{prefix}.vloop[acmag] = {1 if mode == 'v' else 0}",
            f"alter @i.{prefix}.iloop[acmag] = {1 if mode == 'i' else 0}",
            "ac dec 20 1k 1g",
            f"wrdata {mode}.txt real(v({node})) imag(v({node})) real(v({prefix}.lb)) "
            f"imag(v({prefix}.lb)) real(i(v.{prefix}.vloop)) imag(i(v.{prefix}.vloop))",
            ".endc", ".end"]
        ngspice(folder, f"loop_{mode}", header(corner, False, 1, temp, vdd) + circuit(edits, probe)
                + "\n".join(control) + "\n")
        f, data = measure.read_columns(os.path.join(folder, f"{mode}.txt"), 6)
        sweeps[mode] = (f, data[:, 0] + 1j * data[:, 1], data[:, 2] + 1j * data[:, 3],
                        -(data[:, 4] + 1j * data[:, 5]))
    f, v_drive, v_load, _ = sweeps["v"]
    gain = measure.loop_gain(v_drive, v_load, sweeps["i"][3])
    return measure.phase_margin(f, gain)


def offsets(folder, edits, seeds):
    rows = []
    for seed in range(1, seeds + 1):
        control = ".control\nop\nprint v(inn)-0.8 v(inp)-0.8\n.endc\n.end\n"
        log = ngspice(folder, f"seed{seed}", header("tt", True, seed, 27, 3.3) + circuit(edits) + control)
        values = re.findall(r"^v\(.*= (\S+)$", log, re.M)
        if len(values) != 2:
            raise measure.MeasureError(f"buf_trial: seed {seed} has no operating point")
        rows.append([float(value) for value in values])
    inn, inp = np.array(rows).T
    # half: inn - vb = 1.5 Vos,half
    # inverting inv: inp - vb = -(inn - vb) + 2 Vos,inv
    # follower: inp - vb = (inn - vb) / 3 + Vos,inv
    if follower(cell("inv", edits)):
        return inn / 1.5, inp - inn / 3, inp - inn
    return inn / 1.5, (inp + inn) / 2, inp - inn


def main():
    global CELLS
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--corners", default="tt:27:3.3,ff:100:3.6,ff:0:3.6,ss:0:3.0,ss:100:3.0")
    parser.add_argument("--cells", default=CELLS)
    parser.add_argument("edits", nargs="*")
    args = parser.parse_args()
    CELLS = args.cells
    edits = []
    for edit in args.edits:
        target, value = edit.split("=", 1)
        device, key = target.split(".")
        edits.append((device if device in GROUPS else "X" + device, key, value))

    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("\n".join(SPICEINIT) + "\n")
        for item in args.corners.split(","):
            corner, temp, vdd = item.split(":")
            cases = []
            for probe in ("half", "inv"):
                for x in (-0.5, 0.5):
                    pm, crossover = margin(folder, edits, probe, corner, float(temp), float(vdd), x)
                    cases.append(f"{probe} x={x:+.1f}: {pm:.1f} deg at {crossover / 1e6:.1f} MHz")
            print(f"{corner} {temp} C: " + ", ".join(cases))
        if args.seeds:
            half, inv, total = offsets(folder, edits, args.seeds)
            for name, values in (("half", half), ("inv", inv), ("inp - inn", total)):
                mean, sigma = values.mean() * 1e3, values.std(ddof=1) * 1e3
                print(f"{name}: mean {mean:.2f} mV, sigma {sigma:.2f} mV, |mean| + 3 sigma "
                      f"{abs(mean) + 3 * sigma:.2f} mV ({args.seeds} seeds, tt)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
