"""Least saturation margin (V_DS - V_DSsat) over the devices of the TIA and the conveyor that must saturate.

Run by sign-off as a command bench: `python3 benches/headroom.py`."""

import math
import os
import subprocess
import sys

import loop
import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Blocks whose devices must saturate, with every instance of each in the macro. Power-down switches (gate on
# en_h or en_hb) are the only devices left out.
BLOCKS = ("tia", "mdcc", "lshift")
REQUIRED = ("tia", "mdcc")
SWITCH_GATES = ("en_h", "en_hb")
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")

# rest, then all four weights full with every input at +0.5 V and at -0.5 V
CASES = (("rest", 0, 0.0), ("plus_fs", 1, 0.5), ("minus_fs", 1, -0.5))



def devices(text, subckt):
    """The MOS instances of a subcircuit that must saturate: (name, model) pairs."""
    found, inside, seen = [], False, False
    for line in loop.logical_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
            inside, seen = True, True
            continue
        if head == ".ends" and inside:
            break
        if not inside or not head.startswith("x") or len(words) < 6:
            continue
        model = words[5].lower()
        if model in MODELS and words[2].lower() not in SWITCH_GATES:
            found.append((head, model))
    if not seen:
        return None
    return found


def instances(top, subckt):
    """Instance names of a subcircuit in the macro's top level."""
    names = []
    for line in loop.logical_lines(top):
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 2 and words[0].lower().startswith("x") and words[-1].lower() == subckt:
            names.append(words[0].lower())
    return names


def probes(cells, top):
    """Every device to read, as the path of its model instance: n.xdut.<instance>.<device>.n<model>."""
    paths = []
    for block in BLOCKS:
        found = devices(cells, block)
        if found is None:
            if block in REQUIRED:
                raise measure.MeasureError(f"headroom: no subcircuit {block} in the netlist")
            continue
        if not found:
            raise measure.MeasureError(f"headroom: subcircuit {block} has no device to check")
        placed = instances(top, block)
        if not placed:
            raise measure.MeasureError(f"headroom: {block} is not placed in camdcc")
        for instance in placed:
            paths += [f"n.xdut.{instance}.{name}.n{model}" for name, model in found]
    return paths


def parse(text, paths, cases):
    """Read the vds and vdss that `show` printed after each device's marker; any gap or garbled value fails."""
    values = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[:2] == ["headroom", "device"]:
            case, index = words[2], int(words[3])
            if index >= len(paths):
                raise measure.MeasureError(f"headroom: device {index} is not in the list")
            current = (case, paths[index])
            continue
        if current is None or len(words) != 2 or words[0] not in ("vds", "vdss"):
            continue
        try:
            value = float(words[1])
            if not math.isfinite(value):
                raise ValueError
        except ValueError:
            raise measure.MeasureError(f"headroom: {current[1]} {words[0]} = {words[1]} is not a number") from None
        key = (current[0], current[1], words[0])
        if key in values:
            raise measure.MeasureError(f"headroom: {words[0]} of {current[1]} twice in case {current[0]}")
        values[key] = value
    for case in cases:
        for path in paths:
            for quantity in ("vds", "vdss"):
                if (case, path, quantity) not in values:
                    raise measure.MeasureError(f"headroom: no {quantity} of {path} in case {case}")
    return values


def least_margin(values, paths, cases):
    """Smallest V_DS - V_DSsat over the devices and cases, with where it is."""
    worst = None
    for case in cases:
        for path in paths:
            margin = values[(case, path, "vds")] - values[(case, path, "vdss")]
            if worst is None or margin < worst[0]:
                worst = (margin, path, case)
    if worst is None:
        raise measure.MeasureError("headroom: nothing to check")
    return worst


def deck(folder, paths):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = [
        "headroom: operating points of the macro at rest and at both full-scale sums",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'spice', 'camdcc.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'lib', 'supplies.inc')}",
        f".include {os.path.join(ROOT, 'benches', 'lib', 'on.inc')}",
        ".param x1=0 x2=0 x3=0 x4=0 w1=0 w2=0 w3=0 w4=0 ac1=0 amp1=0 f1=100k",
        f".include {os.path.join(ROOT, 'benches', 'lib', 'drive.inc')}",
        ".control",
        "set num_threads=1",
    ]
    for case, weight, x in CASES:
        for channel in range(1, 5):
            lines.append(f"alter vin{channel} dc = {0.8 + x:g}")
            lines.append(f"alter vwp{channel} dc = {2.75 + 0.25 * weight:g}")
            lines.append(f"alter vwn{channel} dc = {2.75 - 0.25 * weight:g}")
        lines.append("op")
        for index, path in enumerate(paths):
            lines += [f"echo headroom device {case} {index}", f"show {path} : vds vdss"]
    lines += [".endc", ".end"]
    with open(os.path.join(folder, "headroom.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            cells = handle.read()
        with open(os.path.join(ROOT, "spice", "camdcc.spice")) as handle:
            top = handle.read()
        paths = probes(cells, top)
        deck(folder, paths)
        result = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=1500)
        with open(os.path.join(folder, "headroom.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise measure.MeasureError(f"headroom: ngspice exited {result.returncode}, see headroom.log")
        cases = [case for case, _, _ in CASES]
        values = parse(result.stdout, paths, cases)
        margin, path, case = least_margin(values, paths, cases)
    except (measure.MeasureError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    print(f"devices checked: {len(paths)}; least margin at {path.split('.', 2)[2]} in case {case}")
    print(f"margin_mv = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
