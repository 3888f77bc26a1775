"""Figures of the offset bench: output offset at zero sum and each channel's input-referred offset."""

import math
import os
import sys

import numpy as np

import measure

CHANNELS = 4
INPUT_STEP = 0.25
WEIGHT_STEP = 0.25
LEAST_GAIN = 0.05
LEAST_SUPPLY = 300e-6
# every zero-weight point must give the same output as the first, or the sweep left a different solution
ZERO_SPREAD = 1e-3

# the sweep of benches/lib/states.inc: state s, weight of each channel, x at 0 then +0.25 V on the
# channel of the state
STATES = 17
POINTS = [(x, state) for state in range(STATES) for x in (0.0, INPUT_STEP)]
COLUMNS = 9


def weights(state):
    """Each channel's weight in a state: channel (s - 1) // 4 + 1 at -1, 0, +1, and 0 elsewhere."""
    values = [0] * CHANNELS
    if state % 4:
        values[(state - 1) // 4] = state % 4 - 2
    return values


def read_record(path):
    """Rows of offset.txt: x, state, four weight differences, out, vdd, supply current."""
    rows = measure.read_rows(path, COLUMNS)
    for number, values in enumerate(rows, 1):
        if not all(math.isfinite(value) for value in values):
            raise measure.MeasureError(f"{path}: row {number} is not finite")
    if len(rows) != len(POINTS):
        raise measure.MeasureError(f"{path}: {len(rows)} points, expected {len(POINTS)}")
    return np.array(rows)


def outputs(rows):
    """Output against vdd/2 at each (x, state), after checking that each row is the point it should be."""
    values = {}
    for k, ((x, state), row) in enumerate(zip(POINTS, rows)):
        differences = [w * WEIGHT_STEP for w in weights(state)]
        if (abs(row[0] - x) > 1e-6 or abs(row[1] - state) > 1e-6
                or any(abs(a - b) > 1e-6 for a, b in zip(row[2:6], differences))):
            raise measure.MeasureError(f"offset: row {k + 1} is not x = {x:g} V in state {state}")
        if row[8] < LEAST_SUPPLY:
            raise measure.MeasureError(
                f"offset: {row[8] * 1e6:.1f} uA from vdd in state {state}, the macro is not biased")
        values[(x, state)] = row[6] - row[7] / 2
    return values


def figures(path):
    out = outputs(read_record(path))

    zero = [out[(0.0, state)] for state in range(STATES) if not any(weights(state))]
    if max(zero) - min(zero) > ZERO_SPREAD:
        raise measure.MeasureError(f"offset: the zero-weight output moves by {(max(zero) - min(zero)) * 1e3:.3f} mV "
                                   "over the sweep")
    values = {"out_mv": zero[0] * 1e3}

    # each channel: w = +1 at x = 0, w = +1 at x = +0.25 V, w = -1 at x = 0
    for channel in range(CHANNELS):
        minus_state, plus_state = 4 * channel + 1, 4 * channel + 3
        plus, stepped, minus = out[(0.0, plus_state)], out[(INPUT_STEP, plus_state)], out[(0.0, minus_state)]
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
