"""Figures of the offset bench: output offset at zero sum and each channel's input-referred offset."""

import os
import sys

import numpy as np

import measure

FIRST_STEP = 2.0e-6
STEP = 1.5e-6
WINDOW = (-0.4e-6, -0.02e-6)
CHANNELS = 4
INPUT_STEP = 0.25
LEAST_GAIN = 0.05


def step_mean(t, y, index):
    return measure.step_mean(t, y, FIRST_STEP, STEP, index, WINDOW, "offset")


def figures(path):
    t, data = measure.read_columns(path, 2)
    out, supply = data[:, 0], data[:, 1]
    values = {"out_mv": (step_mean(t, out, 0) - step_mean(t, supply, 0) / 2) * 1e3}

    # each channel: w = +1 at x = 0, w = +1 at x = +0.25 V, w = -1 at x = 0
    for channel in range(CHANNELS):
        first = 1 + 3 * channel
        plus, stepped, minus = (step_mean(t, out, first + k) for k in range(3))
        gain = (stepped - plus) / INPUT_STEP
        if gain < LEAST_GAIN:
            raise measure.MeasureError(f"offset: channel {channel + 1} gain {gain:.4g} V/V, no signal path")
        values[f"gain{channel + 1}"] = gain
        values[f"in{channel + 1}_mv"] = (plus - minus) / (2 * gain) * 1e3
    return values


def folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def main():
    return measure.report("post_offset", lambda: figures(os.path.join(folder(), "offset.txt")))


if __name__ == "__main__":
    sys.exit(main())
