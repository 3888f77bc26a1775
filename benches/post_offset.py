"""Figures of the offset bench: output offset at zero sum and each channel's input-referred offset."""

import math
import os
import sys

import numpy as np

import measure

CHANNELS = 4
INPUT = 0.8
INPUT_STEP = 0.25
WEIGHT_STEP = 0.25
LEAST_GAIN = 0.05
LEAST_SUPPLY = 300e-6
# the zero-sum point is solved once in each channel's sweep; the four solutions must agree
ZERO_SPREAD = 1e-3

# each channel's sweep: (x, d) with x the inner, d the outer sweep
POINTS = [(x, d) for d in (-WEIGHT_STEP, 0.0, WEIGHT_STEP) for x in (0.0, INPUT_STEP)]
COLUMNS = 6


def read_record(path):
    """Rows of offset.txt: input source, channel, weight difference, out, vdd, supply current."""
    if not os.path.exists(path):
        raise measure.MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise measure.MeasureError(f"{path}:{number}: not a number row") from None
            if len(values) != COLUMNS or not all(math.isfinite(value) for value in values):
                raise measure.MeasureError(f"{path}:{number}: expected {COLUMNS} finite numbers")
            rows.append(values)
    if len(rows) != CHANNELS * len(POINTS):
        raise measure.MeasureError(f"{path}: {len(rows)} points, expected {CHANNELS * len(POINTS)}")
    return np.array(rows)


def sweeps(rows):
    """Each channel's points as {(x, w): (out, vdd)}, in the order the deck wrote them."""
    channels = []
    for channel in range(CHANNELS):
        points = {}
        for k, (x, d) in enumerate(POINTS):
            source, index, difference, out, supply, current = rows[channel * len(POINTS) + k]
            if (round(index) != channel + 1 or abs(source - INPUT - x) > 1e-6
                    or abs(difference - d) > 1e-6):
                raise measure.MeasureError(
                    f"offset: point {k} of channel {channel + 1} is not x = {x:g} V, d = {d:g} V")
            if current < LEAST_SUPPLY:
                raise measure.MeasureError(
                    f"offset: {current * 1e6:.1f} uA from vdd at channel {channel + 1}, the macro is not biased")
            points[(x, round(d / WEIGHT_STEP))] = (out, supply)
        channels.append(points)
    return channels


def figures(path):
    channels = sweeps(read_record(path))

    zero = np.array([points[(0.0, 0)][0] - points[(0.0, 0)][1] / 2 for points in channels])
    if np.ptp(zero) > ZERO_SPREAD:
        raise measure.MeasureError(f"offset: the zero-sum output differs by {np.ptp(zero) * 1e3:.3f} mV "
                                   "between sweeps")
    values = {"out_mv": float(np.mean(zero)) * 1e3}

    # each channel: w = +1 at x = 0, w = +1 at x = +0.25 V, w = -1 at x = 0
    for channel, points in enumerate(channels):
        plus, stepped, minus = points[(0.0, 1)][0], points[(INPUT_STEP, 1)][0], points[(0.0, -1)][0]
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
