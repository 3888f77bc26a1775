"""Figures of the mac bench: the weighted-sum fit over the vectors that the deck held."""

import os
import sys

import numpy as np

import measure

FIRST_SAMPLE = 4.9e-6
HOLD = 1e-6
VECTORS = 16
WINDOW = (-0.15e-6, -0.05e-6)
B = 0.8
FULL_WEIGHT = 0.5


def window_mean(t, y, end):
    grid = np.linspace(end + WINDOW[0], end + WINDOW[1], 21)
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise measure.MeasureError(f"mac: sample at {end:g} s outside the record")
    return float(np.mean(np.interp(grid, t, y)))


def samples(path):
    """Ideal weighted sum, output, common X voltage against B and vb pin current of each vector."""
    t, data = measure.read_columns(path, 16)
    out, x1, x2 = data[:, 0], data[:, 1], data[:, 2]
    inputs, gates_p, gates_n, vb_current = data[:, 3:7], data[:, 7:11], data[:, 11:15], data[:, 15]
    sums, outputs, common, pin = [], [], [], []
    for k in range(VECTORS):
        end = FIRST_SAMPLE + k * HOLD
        x = np.array([window_mean(t, inputs[:, i], end) - B for i in range(4)])
        w = np.array([(window_mean(t, gates_p[:, i], end) - window_mean(t, gates_n[:, i], end)) / FULL_WEIGHT
                      for i in range(4)])
        sums.append(float(np.dot(w, x)))
        outputs.append(window_mean(t, out, end))
        common.append(0.5 * (window_mean(t, x1, end) + window_mean(t, x2, end)) - B)
        pin.append(window_mean(t, vb_current, end))
    return np.array(sums), np.array(outputs), np.array(common), np.array(pin)


def figures(path):
    sums, outputs, common, pin = samples(path)
    zero = np.nonzero(np.all(np.abs(sums[:, None]) < 1e-9, axis=1))[0]
    top = np.nonzero(np.abs(sums - 4 * FULL_WEIGHT * 1.0) < 1e-6)[0]
    if zero.size == 0 or top.size == 0:
        raise measure.MeasureError("mac: the vectors hold no zero or no full-scale sum")
    full_scale = outputs[top[0]] - outputs[zero[0]]
    error, gain, _ = measure.fit_weighted_sum(sums, outputs, full_scale)
    return {
        "err_pct": error,
        "gain": gain,
        "fs_v": full_scale,
        "ivb_ua": float(np.max(np.abs(pin))) * 1e6,
        "xcm_mv": float(np.max(np.abs(common))) * 1e3,
    }


def folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def main():
    return measure.report("post_mac", lambda: figures(os.path.join(folder(), "mac.txt")))


if __name__ == "__main__":
    sys.exit(main())
