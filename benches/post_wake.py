"""Figures of the wake bench: wake-up time, vmid's settling, the clamp's hold, the X loops at clamp release,
the overshoot after it and the output at ready."""

import os
import sys

import numpy as np

import measure

BAND = 0.01
VMID_BAND = 1e-3
PRECHARGE = 0.6e-6
FINAL_WINDOW = 0.2e-6

# out, vmid, pd, clamp, en, ready, x1, x2, vb
COLUMNS = 9


def crossing(t, y, level, rising):
    above = y > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    for k in edges:
        if above[k + 1] == rising:
            return t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])
    raise measure.MeasureError(f"wake: no {'rising' if rising else 'falling'} edge through {level:g} V")


def figures(path, vdd, vddl):
    t, data = measure.read_columns(path, COLUMNS)
    out, vmid, pd, clamp, en, ready, x1, x2, b = (data[:, k] for k in range(9))
    tail = t >= t[-1] - FINAL_WINDOW
    final = float(np.mean(out[tail]))
    mid = float(np.mean(vmid[tail]))
    step = final - mid
    if step == 0:
        raise measure.MeasureError("wake: no step at the output")
    released = crossing(t, pd, vddl / 2, rising=False)
    enabled = crossing(t, en, vddl / 2, rising=True)
    unclamped = crossing(t, clamp, vddl / 2, rising=False)
    ready_at = crossing(t, ready, vddl / 2, rising=True)
    if not released < enabled < unclamped <= ready_at:
        raise measure.MeasureError("wake: pd, en, clamp and ready are out of order")
    hold = (t >= enabled + PRECHARGE) & (t <= unclamped)
    if not np.any(hold):
        raise measure.MeasureError("wake: clamp released before the precharge ends")
    x1_at, x2_at, b_at = (float(np.interp(unclamped, t, y)) for y in (x1, x2, b))
    after = t >= unclamped
    overshoot = float(np.max((out[after] - final) * np.sign(step))) / abs(step) * 100
    return {
        "wake_us": measure.settling_time(t, out, released, final, step, BAND) * 1e6,
        "vmid_us": measure.settling_time(t, vmid, released, mid, VMID_BAND / BAND, BAND) * 1e6,
        "clamp_mv": float(np.max(np.abs(out[hold] - vdd / 2))) * 1e3,
        "ready_err_pct": abs(float(np.interp(ready_at, t, out)) - final) / abs(step) * 100,
        "x_b_mv": max(abs(x1_at - b_at), abs(x2_at - b_at)) * 1e3,
        "x_diff_mv": abs(x1_at - x2_at) * 1e3,
        "overshoot_pct": max(overshoot, 0.0),
    }


def folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def main():
    return measure.report("post_wake", lambda: figures(os.path.join(folder(), "wake.txt"), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"])))


if __name__ == "__main__":
    sys.exit(main())
