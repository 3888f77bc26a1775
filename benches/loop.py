"""Loop-gain benches: break a loop at one device terminal, inject there, and report the worst phase margin.

Run by sign-off as a command bench: `python3 benches/loop.py tia`, `x` or `buf`."""

import math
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
        # of its current range. The break is the level shift's input, a net of the top level, which survives
        # extraction of mdcc.
        "breaks": [("camdcc", "xlshift1", 2, "load")],
        "cases": [
            ("most_out", {"w": 1, "x": -0.5}),
            ("most_in", {"w": 1, "x": 0.5}),
        ],
    },
    "buf": {
        "rest_first": True,
        # Channel 1's buffers, each broken at its feedback port, with the array and the other buffer as they are
        # in the macro. The ports are joined to the outputs in the top level, so the break survives extraction.
        "breaks": [("camdcc", "xhalf1", 5, "load"), ("camdcc", "xinv1", 5, "load")],
        "cases": [
            ("low", {"w": 1, "x": -0.5}),
            ("high", {"w": 1, "x": 0.5}),
        ],
    },
}

# the instance of a cell whose inner nodes a probe reads
INSTANCES = {"mdcc": "xdut.xmdcc", "half": "xdut.xhalf1", "inv": "xdut.xinv1"}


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


def node_path(subckt, node, port_names, nets=None):
    """Name of a subcircuit's node as seen from the bench. camdcc is xdut, with its ports on nets of the same
    name (vss on 0). A cell in INSTANCES is probed on an inner node, or on a port through `nets`, its instance's
    connections as the bench names them."""
    if subckt == "camdcc":
        if node in port_names:
            return "0" if node == "vss" else node
        return "xdut." + node
    if subckt in INSTANCES and node not in port_names:
        return f"{INSTANCES[subckt]}.{node}"
    if subckt in INSTANCES and nets and node in nets:
        return nets[node]
    raise measure.MeasureError(f"loop: cannot name node {node} of {subckt} from the bench")


def connections(top, subckt, port_names):
    """The bench's names for the nets on the ports of the probed instance of `subckt` in camdcc."""
    instance = INSTANCES[subckt].split(".")[-1]
    top_ports = ports(top, "camdcc")
    for line in logical_lines(top):
        words = line.split()
        if words and words[0].lower() == instance:
            nets = words[1:-1]
            if words[-1].lower() != subckt.lower() or len(nets) != len(port_names):
                raise measure.MeasureError(f"loop: {instance} is not an instance of {subckt} with its ports")
            return {port: node_path("camdcc", net, top_ports) for port, net in zip(port_names, nets)}
    raise measure.MeasureError(f"loop: no instance {instance} in camdcc")


def nodesets(text):
    """.nodeset lines for the macro's nets from ngspice's `print all` after an operating point. Device-internal
    nodes and branch currents are left out."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=" or not words[0].startswith("xdut.") or "#" in words[0]:
            continue
        try:
            value = float(words[2])
        except ValueError:
            raise measure.MeasureError(f"loop: operating point of {words[0]} is not a number") from None
        if not math.isfinite(value):
            raise measure.MeasureError(f"loop: operating point of {words[0]} is not finite")
        lines.append(f".nodeset v({words[0]})={value:.6g}")
    if not lines:
        raise measure.MeasureError("loop: no node in the operating point")
    return "\n".join(lines) + "\n"


def settings_lines(settings, vddl):
    lines = []
    if "clampv" in settings:
        lines.append(f"alter vclamp dc = {settings['clampv'] * vddl:g}")
    if "w" in settings:
        for channel in range(1, 5):
            lines.append(f"alter vin{channel} dc = {0.8 + settings['x']:g}")
            lines.append(f"alter vwp{channel} dc = {2.75 + 0.25 * settings['w']:g}")
            lines.append(f"alter vwn{channel} dc = {2.75 - 0.25 * settings['w']:g}")
    return lines


def deck(loop, folder):
    """Write the operating-point deck (loop_op.sp) and a sweep deck for each case; return (case, sweep deck,
    runs) for each. A sweep deck includes its case's operating point as nodesets, written by the caller."""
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
        nets = connections(top, subckt, port_names) if subckt in INSTANCES else None
        source = "v." + node_path(subckt, f"vloop_{tag}", port_names)
        probes.append((tag, node_path(subckt, drive, port_names, nets), node_path(subckt, load, port_names, nets),
                       source))
    with open(os.path.join(folder, "loop_cells.spice"), "w") as handle:
        handle.write(cells)
    with open(os.path.join(folder, "loop_top.spice"), "w") as handle:
        handle.write(top)

    circuit = [f"loop gain: {loop}", f".include {header}", ".include loop_cells.spice", ".include loop_top.spice"]
    for name in ("supplies.inc", "drive.inc"):
        circuit.append(f".include {os.path.join(ROOT, 'benches', 'lib', name)}")
    vddl = float(os.environ["SIGNOFF_VDDL"])
    circuit += [
        ".param x1=0 x2=0 x3=0 x4=0 w1=0 w2=0 w3=0 w4=0 ac1=0 amp1=0 f1=100k",
        "ven en_src 0 {vddl}",
        "vclamp clamp_src 0 0",
        "ren en_src en 2k",
        "rclamp clamp_src clamp 2k",
    ]
    control = [".control", "set num_threads=1"]

    # Every AC sweep solves its own operating point. One deck solves the cases in turn, each from the one
    # before, and hands each case's point to its sweeps as nodesets, which keeps gmin stepping short at the
    # cold corners. The x and buffer loops start from rest.
    # The direct Newton iteration fails on the whole macro and took over three minutes of a cold run, so the
    # operating-point deck goes straight to gmin stepping. The sweeps skip it too: on the extracted macro the
    # direct iteration from the nodesets failed as well and cost half of each sweep (59 s against 26 s a sweep,
    # the same response).
    op_lines = circuit + [".option noopiter"] + control + (["op"] if LOOPS[loop]["rest_first"] else [])
    op_lines += ["set width=1000"]
    for case, settings in LOOPS[loop]["cases"]:
        op_lines += settings_lines(settings, vddl) + ["op", f"print all > loop_{case}_op.txt"]
    op_lines += [".endc", ".end"]
    with open(os.path.join(folder, "loop_op.sp"), "w") as handle:
        handle.write("\n".join(op_lines) + "\n")

    result = []
    for case, settings in LOOPS[loop]["cases"]:
        lines = (circuit + [f".include loop_{case}_nodeset.inc", ".option noopiter"] + control
                 + settings_lines(settings, vddl))
        runs = []
        for tag, drive, load, source in probes:
            for mode in ("v", "i"):
                for other, _, _, other_source in probes:
                    current = "i" + other_source[1:]
                    lines.append(f"alter @{other_source}[acmag] = {1 if (other == tag and mode == 'v') else 0}")
                    lines.append(f"alter @{current.replace('vloop', 'iloop')}[acmag] = "
                                 f"{1 if (other == tag and mode == 'i') else 0}")
                name = f"{case}_{tag}_{mode}"
                lines += [
                    "ac dec 10 1 1g",
                    f"let vdrive = v({drive})",
                    f"let vload = v({load})",
                    f"let iload = -i({source})",
                    f"wrdata {name}.txt real(vdrive) imag(vdrive) real(vload) imag(vload) real(iload) imag(iload)",
                ]
                runs.append((case, tag, mode, name))
        lines += [".endc", ".end"]
        sweep_deck = f"loop_{case}.sp"
        with open(os.path.join(folder, sweep_deck), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        result.append((case, sweep_deck, runs))
    return result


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


def ngspice(folder, name):
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = name.replace(".sp", ".log")
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise measure.MeasureError(f"loop: ngspice exited {result.returncode}, see {log}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in LOOPS:
        print("usage: loop.py " + "|".join(LOOPS), file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        cases = deck(sys.argv[1], folder)
        ngspice(folder, "loop_op.sp")
        runs = []
        for case, sweep_deck, case_runs in cases:
            with open(os.path.join(folder, f"loop_{case}_op.txt")) as handle:
                text = handle.read()
            with open(os.path.join(folder, f"loop_{case}_nodeset.inc"), "w") as handle:
                handle.write(nodesets(text))
            ngspice(folder, sweep_deck)
            missing = [name for *_, name in case_runs if not os.path.exists(os.path.join(folder, f"{name}.txt"))]
            if missing:
                raise measure.MeasureError(f"loop: {len(missing)} sweeps missing, see {sweep_deck}")
            runs += case_runs
        margin, crossover, case, tag = evaluate(folder, runs)
    except (measure.MeasureError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(f"worst case: {case}, break {tag}")
    print(f"pm_deg = {margin:.3f}")
    print(f"ugf_mhz = {crossover / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
