"""Figures of the supply bench: vdd current in power-down, before and after an active period, and at rest."""

import os
import sys

import numpy as np

import measure

POWER_DOWN_WINDOWS = ((1.5e-6, 1.95e-6), (15.0e-6, 15.95e-6))
ACTIVE_WINDOW = (8.0e-6, 9.9e-6)


def mean_over(t, y, window):
    start, stop = window
    if t[0] > start or t[-1] < stop * (1 - 1e-9):
        raise measure.MeasureError(f"supply: window {start:g}..{stop:g} s outside the record")
    grid = np.linspace(start, stop * (1 - 1e-9), 201)
    return float(np.mean(np.interp(grid, t, y)))


def figures(path):
    t, data = measure.read_columns(path, 1)
    current = data[:, 0]
    power_down = max(mean_over(t, current, window) for window in POWER_DOWN_WINDOWS)
    return {"ipd_ua": power_down * 1e6, "iact_ma": mean_over(t, current, ACTIVE_WINDOW) * 1e3}


def folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def main():
    return measure.report("post_supply", lambda: figures(os.path.join(folder(), "supply.txt")))


if __name__ == "__main__":
    sys.exit(main())
