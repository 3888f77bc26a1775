"""Figures of the thd bench: coherent spectrum of the output over the last two periods."""

import os
import sys

import measure

FREQUENCY = 100e3
PERIODS = 2


def figures(path):
    t, data = measure.read_columns(path, 1)
    total, second, third = measure.thd(t, data[:, 0], FREQUENCY, PERIODS)
    return {"thd_db": total, "h2_db": second, "h3_db": third}


def main():
    try:
        values = figures(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "thd.txt"))
    except measure.MeasureError as error:
        print(f"post_thd: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
