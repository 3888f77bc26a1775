"""Figures of the pins bench: each pin's worst DC current in power-down over the states of inputs and weights."""

import os
import sys

import numpy as np

import measure

PINS = ("vdd", "vss", "vddl", "in1", "in2", "in3", "in4", "wp1", "wp2", "wp3", "wp4",
        "wn1", "wn2", "wn3", "wn4", "vb", "iref", "en", "clamp", "out")
STATES = 20
STEP = 30e-6

# Each state is read over its last microsecond. The microsecond before must agree within SETTLED
# (relative) or FLOOR (absolute), or the state has not settled and the run fails.
WINDOW = (-1.05e-6, -0.05e-6)
EARLIER = (-2.05e-6, -1.05e-6)
SETTLED = 0.05
FLOOR = 1e-9

INPUTS = ("all 0.3 V", "all 1.3 V", "in1, in3 0.3 V; in2, in4 1.3 V", "in1, in3 1.3 V; in2, in4 0.3 V")
WEIGHTS = ("wp 3.0, wn 2.5 V", "wp 2.5, wn 3.0 V", "wp, wn 3.0 V", "wp, wn 2.5 V",
           "ch 1, 3 at +1; ch 2, 4 at -1")


def state_name(index):
    return f"{INPUTS[index % 4]} / {WEIGHTS[index // 4]}"


def state_currents(path):
    """Currents into every pin (rows: states, columns: PINS) and the output voltage of each state."""
    t, data = measure.read_columns(path, len(PINS) + 1)
    if t[-1] < STATES * STEP * (1 - 1e-6):
        raise measure.MeasureError(f"{path}: record ends at {t[-1]:g} s, before the last state")
    currents = np.zeros((STATES, len(PINS)))
    out = np.zeros(STATES)
    for state in range(STATES):
        for column in range(len(PINS) + 1):
            late = measure.step_mean(t, data[:, column], 0.0, STEP, state, WINDOW, "pins")
            early = measure.step_mean(t, data[:, column], 0.0, STEP, state, EARLIER, "pins")
            if column < len(PINS) and abs(late - early) > max(SETTLED * abs(late), FLOOR):
                raise measure.MeasureError(
                    f"pins: {PINS[column]} has not settled in state {state} ({early:.3g} A, then {late:.3g} A)")
            if column < len(PINS):
                currents[state, column] = late
            else:
                out[state] = late
    return currents, out


def worst(currents):
    """For each pin, the current of largest magnitude over the states and the state where it occurs."""
    index = np.argmax(np.abs(currents), axis=0)
    return {pin: (float(currents[index[k], k]), int(index[k])) for k, pin in enumerate(PINS)}


def figures(path):
    currents, out = state_currents(path)
    values = {f"{pin}_ua": abs(current) * 1e6 for pin, (current, _) in worst(currents).items()}
    values["kcl_ua"] = float(np.max(np.abs(np.sum(currents, axis=1)))) * 1e6
    values["out_mv"] = float(np.max(np.abs(out))) * 1e3
    return values


def folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def main():
    return measure.report("post_pins", lambda: figures(os.path.join(folder(), "pins.txt")))


if __name__ == "__main__":
    sys.exit(main())
