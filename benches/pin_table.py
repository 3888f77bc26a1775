"""Table of every pin's power-down current at each corner, from the pins bench's runs (make pin-currents)."""

import os
import sys

import measure
import post_pins

CORNERS = ("tt", "ss_cold", "ff_hot")
COMMAND = "signoff sim records/camdcc_records.toml pins --corner CORNER --samples 0 --out build/records/pins/CORNER"


def record(root, corner):
    return os.path.join(root, corner, "spec", "pins", corner, "pins.txt")


def table(root):
    """Lines of the table: each pin's largest current in nA at each corner, and the state of the largest."""
    worst = {}
    out_mv = {}
    for corner in CORNERS:
        currents, out = post_pins.state_currents(record(root, corner))
        worst[corner] = post_pins.worst(currents)
        out_mv[corner] = max(abs(value) for value in out) * 1e3
    lines = [
        "# make pin-currents: " + COMMAND + ", for CORNER in " + ", ".join(CORNERS),
        "# Leaf schematics with wire loads, array and conveyor extracted. Power-down: en = 0, clamp = 1.",
        "# Current into the pin in nA, the largest in magnitude over the 20 states of the pins bench",
        "# (inputs at 0.3 and 1.3 V, weight gates at 2.5 and 3.0 V, equal and crossed); the state is the one",
        "# of the largest magnitude over the three corners.",
        "",
        f"{'pin':<6} " + " ".join(f"{corner:>11}" for corner in CORNERS) + "  state",
    ]
    for pin in post_pins.PINS:
        values = [worst[corner][pin][0] * 1e9 for corner in CORNERS]
        largest = max(CORNERS, key=lambda corner: abs(worst[corner][pin][0]))
        state = post_pins.state_name(worst[largest][pin][1])
        lines.append(f"{pin:<6} " + " ".join(f"{value:>11.3g}" for value in values) + f"  {state}")
    lines.append("")
    lines.append("out pin voltage, largest over the states (mV): "
                 + ", ".join(f"{corner} {out_mv[corner]:.3g}" for corner in CORNERS))
    return lines


def main(argv):
    if len(argv) != 3:
        print("usage: pin_table.py RUNS_FOLDER OUTPUT", file=sys.stderr)
        return 2
    try:
        lines = table(argv[1])
    except (measure.MeasureError, ValueError) as error:
        print(f"pin_table: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
