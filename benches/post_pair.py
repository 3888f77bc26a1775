"""Figures of the pair bench: harmonics of the difference current for a 1 Vpp sine about B."""

import os
import sys

import measure

B = 0.8
AMPLITUDE = 0.5


def figures(folder):
    values = {}
    for name, prefix in (("pair.txt", ""), ("pair_bal.txt", "bal_")):
        v, data = measure.read_columns(os.path.join(folder, name), 1)
        second, third = measure.transfer_harmonics(v, data[:, 0], B, AMPLITUDE)
        values[prefix + "h2_db"] = second
        values[prefix + "h3_db"] = third
    return values


def main():
    try:
        values = figures(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasureError as error:
        print(f"post_pair: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
