"""Figures of the cmleak bench: the output's move with the inputs' sum at zero weighted sum, in % of FS."""

import os
import sys

import numpy as np

import measure

FIRST_STEP = 2.0e-6
STEP = 2.0e-6
WINDOW = (-0.4e-6, -0.02e-6)


def step_mean(t, y, index):
    return measure.step_mean(t, y, FIRST_STEP, STEP, index, WINDOW, "cmleak")


def figures(path):
    t, data = measure.read_columns(path, 1)
    rest, high, low, full = (step_mean(t, data[:, 0], k) for k in range(4))
    full_scale = full - rest
    if full_scale <= 0:
        raise measure.MeasureError(f"cmleak: full scale {full_scale:.4g} V, no signal path")

    # odd part: common-mode current that Z passes through side mismatch; even part: the rest
    return {
        "leak_pct": (high - low) / 2 / full_scale * 100,
        "even_pct": ((high + low) / 2 - rest) / full_scale * 100,
        "fs_v": full_scale,
    }


def folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def main():
    return measure.report("post_cmleak", lambda: figures(os.path.join(folder(), "cmleak.txt")))


if __name__ == "__main__":
    sys.exit(main())
