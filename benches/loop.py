"""Loop-gain benches: break a loop at one device terminal, inject there, and report the worst phase margin.

Run by sign-off as a command bench: `python3 benches/loop.py tia` or `python3 benches/loop.py x`."""

import os
import subprocess
import sys

import numpy as np

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Each break moves one terminal of one instance onto a new node, and the probe joins the two. The last field says
# whether the moved terminal drives the loop (an output) or is driven by it (an input).
LOOPS = {
    "tia": {
        "rest_first": False,
        "breaks": [("camdcc", "xtia", 4, "drive")],
        "cases": [
            ("running", {"clampv": 0}),
            ("clamped", {"clampv": 1}),
        ],
    },
    "x": {
        "rest_first": True,
        # The two X loops are alike and the Z mirror is outside both, so the x1 side is broken, at both ends
        # of its current range.
        "breaks": [("mdcc", "XMS1", 1, "load")],
        "cases": [
            ("most_out", {"w": 1, "x": -0.5}),
            ("most_in", {"w": 1, "x": 0.5}),
        ],
    },
}


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def break_terminal(text, subckt, device, terminal, tag, moved="load"):
    """Move `terminal` (0-based) of `device` inside `subckt` to a new node and add a probe with its injections.
    `moved` tells whether that terminal is the loop's load side or its drive side. Returns the new text and the
    drive and load node names, local to the subcircuit."""
    if moved not in ("load", "drive"):
        raise measure.MeasureError(f"loop: moved side {moved!r} is neither load nor drive")
    lines = logical_lines(text)
    inside = False
    found = None
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside, start = True, number
            continue
        if head == ".ends" and inside:
            inside = False
            if found is not None:
                break
            continue
        if inside and head == device.lower():
            if found is not None:
                raise measure.MeasureError(f"loop: {device} twice in {subckt}")
            found = number
    if found is None or start is None:
        raise measure.MeasureError(f"loop: no {device} in subcircuit {subckt}")
    words = lines[found].split()
    if terminal + 1 >= len(words) or "=" in words[terminal + 1]:
        raise measure.MeasureError(f"loop: {device} has no terminal {terminal}")
    old = words[terminal + 1]
    new = f"loop_{tag}_{moved}"
    words[terminal + 1] = new
    drive, load = (old, new) if moved == "load" else (new, old)
    lines[found] = " ".join(words)
    probe = [
        f"vloop_{tag} {load} {drive} dc 0 ac 0",
        f"iloop_{tag} 0 {drive} dc 0 ac 0",
    ]
    lines[found + 1:found + 1] = probe
    return "\n".join(lines) + "\n", drive, load


def ports(text, subckt):
    for line in logical_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == subckt.lower():
            return [word for word in words[2:] if "=" not in word]
    raise measure.MeasureError(f"loop: no subcircuit {subckt}")


def node_path(subckt, node, port_names):
    """Name of a subcircuit's node as seen from the bench. camdcc is xdut, with its ports on nets of the same
    name (vss on 0); mdcc is xdut.xmdcc, probed on inner nodes only."""
    if subckt == "camdcc":
        if node in port_names:
            return "0" if node == "vss" else node
        return "xdut." + node
    if subckt == "mdcc" and node not in port_names:
        return "xdut.xmdcc." + node
    raise measure.MeasureError(f"loop: cannot name node {node} of {subckt} from the bench")


def deck(loop, folder, reverse=False, rest_first=None):
    header = os.environ["SIGNOFF_HEADER"]
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        cells = handle.read()
    with open(os.path.join(ROOT, "spice", "camdcc.spice")) as handle:
        top = handle.read()
    probes = []
    for index, (subckt, device, terminal, moved) in enumerate(LOOPS[loop]["breaks"]):
        tag = str(index)
        if subckt == "camdcc":
            top, drive, load = break_terminal(top, subckt, device, terminal, tag, moved)
            port_names = ports(top, subckt)
        else:
            cells, drive, load = break_terminal(cells, subckt, device, terminal, tag, moved)
            port_names = ports(cells, subckt)
        source = "v." + node_path(subckt, f"vloop_{tag}", port_names)
        probes.append((tag, node_path(subckt, drive, port_names), node_path(subckt, load, port_names), source))
    with open(os.path.join(folder, "loop_cells.spice"), "w") as handle:
        handle.write(cells)
    with open(os.path.join(folder, "loop_top.spice"), "w") as handle:
        handle.write(top)

    lines = [f"loop gain: {loop}", f".include {header}", ".include loop_cells.spice", ".include loop_top.spice"]
    for name in ("supplies.inc", "drive.inc"):
        lines.append(f".include {os.path.join(ROOT, 'benches', 'lib', name)}")
    vddl = float(os.environ["SIGNOFF_VDDL"])
    lines += [
        ".param x1=0 x2=0 x3=0 x4=0 w1=0 w2=0 w3=0 w4=0 ac1=0 amp1=0 f1=100k",
        "ven en_src 0 {vddl}",
        "vclamp clamp_src 0 0",
        "ren en_src en 2k",
        "rclamp clamp_src clamp 2k",
        ".control",
        "set num_threads=1",
    ]
    # Settings change by alter, never by reset, so each operating point starts from the one before it. The x
    # loop takes its first at rest (inputs at B, zero weights): from the extremes it failed at tt and 0 C.
    if LOOPS[loop]["rest_first"] if rest_first is None else rest_first:
        lines.append("op")
    runs = []
    cases = LOOPS[loop]["cases"]
    for case, settings in (cases[::-1] if reverse else cases):
        if "clampv" in settings:
            lines.append(f"alter vclamp dc = {settings['clampv'] * vddl:g}")
        if "w" in settings:
            for channel in range(1, 5):
                lines.append(f"alter vin{channel} dc = {0.8 + settings['x']:g}")
                lines.append(f"alter vwp{channel} dc = {2.75 + 0.25 * settings['w']:g}")
                lines.append(f"alter vwn{channel} dc = {2.75 - 0.25 * settings['w']:g}")
        for tag, drive, load, source in probes:
            for mode in ("v", "i"):
                for other, _, _, other_source in probes:
                    current = "i" + other_source[1:]
                    lines.append(f"alter @{other_source}[acmag] = {1 if (other == tag and mode == 'v') else 0}")
                    lines.append(f"alter @{current.replace('vloop', 'iloop')}[acmag] = "
                                 f"{1 if (other == tag and mode == 'i') else 0}")
                name = f"{case}_{tag}_{mode}"
                lines += [
                    "ac dec 15 1 3g",
                    f"let vdrive = v({drive})",
                    f"let vload = v({load})",
                    f"let iload = -i({source})",
                    f"wrdata {name}.txt real(vdrive) imag(vdrive) real(vload) imag(vload) real(iload) imag(iload)",
                ]
                runs.append((case, tag, mode, name))
    lines += [".endc", ".end"]
    with open(os.path.join(folder, "loop.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return runs


def complex_columns(path):
    f, data = measure.read_columns(path, 6)
    return f, data[:, 0] + 1j * data[:, 1], data[:, 2] + 1j * data[:, 3], data[:, 4] + 1j * data[:, 5]


def evaluate(folder, runs):
    """Worst phase margin over the cases. A macro left unbiased shows no loop gain, which phase_margin refuses."""
    margins = []
    by_case = {}
    for case, tag, mode, name in runs:
        by_case.setdefault((case, tag), {})[mode] = complex_columns(os.path.join(folder, f"{name}.txt"))
    for (case, tag), results in sorted(by_case.items()):
        f, v_drive, v_load, _ = results["v"]
        f_i, _, _, i_load = results["i"]
        if f.size != f_i.size or not np.allclose(f, f_i):
            raise measure.MeasureError("loop: the two injections have different sweeps")
        gain = measure.loop_gain(v_drive, v_load, i_load)
        margin, crossover = measure.phase_margin(f, gain)
        margins.append((margin, crossover, case, tag))
    return min(margins)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in LOOPS:
        print("usage: loop.py " + "|".join(LOOPS), file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    # The macro's first operating point comes from ngspice's transient fallback, which now and then fails;
    # the later ones start from the one before. A failed run is tried once more with the cases reversed and the
    # other choice of a first operating point at rest.
    failure = None
    rest_first = LOOPS[sys.argv[1]]["rest_first"]
    for attempt, (reverse, rest) in enumerate(((False, rest_first), (True, not rest_first))):
        runs = []
        try:
            runs = deck(sys.argv[1], folder, reverse, rest)
            result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True,
                                    timeout=1800)
            with open(os.path.join(folder, f"loop.{attempt}.log"), "w") as handle:
                handle.write(result.stdout + result.stderr)
            missing = [name for *_, name in runs if not os.path.exists(os.path.join(folder, f"{name}.txt"))]
            if result.returncode != 0 or missing:
                raise measure.MeasureError(f"loop: ngspice exited {result.returncode}, {len(missing)} sweeps "
                                           f"missing, see loop.{attempt}.log")
            margin, crossover, case, tag = evaluate(folder, runs)
            break
        except (measure.MeasureError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
            failure = error
            for *_, name in runs:
                path = os.path.join(folder, f"{name}.txt")
                if os.path.exists(path):
                    os.remove(path)
    else:
        print(f"loop: {failure}", file=sys.stderr)
        return 1
    print(f"worst case: {case}, break {tag}")
    print(f"pm_deg = {margin:.3f}")
    print(f"ugf_mhz = {crossover / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
