import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import pin_table  # noqa: E402
import post_pins  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
COLUMNS = len(post_pins.PINS) + 1


def write(path, t, columns):
    with open(path, "w") as handle:
        for k, time in enumerate(t):
            handle.write(" ".join(f"{time:.9e} {column[k]:.9e}" for column in columns) + "\n")


def pins_record(path, levels, tail=None, end=None):
    """A staircase: levels[state][column] held over each state, with an optional decaying tail in one state."""
    stop = end if end is not None else post_pins.STATES * post_pins.STEP
    t = np.arange(0, stop + 1e-12, 0.05e-6)
    state = np.minimum((t // post_pins.STEP).astype(int), post_pins.STATES - 1)
    columns = [np.array([levels[s][c] for s in state]) for c in range(COLUMNS)]
    if tail is not None:
        column, index, amplitude, tau = tail
        start = index * post_pins.STEP
        inside = (t >= start) & (t < start + post_pins.STEP)
        columns[column][inside] += amplitude * np.exp(-(t[inside] - start) / tau)
    write(path, t, columns)


def flat_levels(value=1e-12):
    return [[value] * COLUMNS for _ in range(post_pins.STATES)]


def test_worst_is_the_largest_magnitude_with_its_sign_and_state(tmp_path):
    levels = flat_levels()
    vdd, in1 = post_pins.PINS.index("vdd"), post_pins.PINS.index("in1")
    levels[3][vdd] = -40e-9
    levels[17][vdd] = 25e-9
    levels[2][in1] = 1.2e-6
    levels[18][in1] = -1.5e-6
    path = str(tmp_path / "pins.txt")
    pins_record(path, levels)
    currents, _ = post_pins.state_currents(path)
    worst = post_pins.worst(currents)
    assert worst["vdd"][0] == pytest.approx(-40e-9, rel=1e-6)
    assert worst["vdd"][1] == 3
    assert worst["in1"][0] == pytest.approx(-1.5e-6, rel=1e-6)
    assert worst["in1"][1] == 18
    values = post_pins.figures(path)
    assert values["vdd_ua"] == pytest.approx(0.04, rel=1e-6)
    assert values["in1_ua"] == pytest.approx(1.5, rel=1e-6)

    # the same currents in the other order
    levels[3][vdd], levels[17][vdd] = 25e-9, -40e-9
    levels[2][in1], levels[18][in1] = -1.5e-6, 1.2e-6
    pins_record(path, levels)
    worst = post_pins.worst(post_pins.state_currents(path)[0])
    assert worst["vdd"] == (pytest.approx(-40e-9, rel=1e-6), 17)
    assert worst["in1"] == (pytest.approx(-1.5e-6, rel=1e-6), 2)


def test_kcl_and_output_voltage(tmp_path):
    levels = flat_levels(0.0)
    levels[5][post_pins.PINS.index("in2")] = 1e-6
    levels[5][post_pins.PINS.index("vss")] = -0.5e-6
    levels[9][COLUMNS - 1] = -0.02
    path = str(tmp_path / "pins.txt")
    pins_record(path, levels)
    values = post_pins.figures(path)
    assert values["kcl_ua"] == pytest.approx(0.5, rel=1e-6)
    assert values["out_mv"] == pytest.approx(20.0, rel=1e-6)


def test_an_unsettled_state_fails(tmp_path):
    path = str(tmp_path / "pins.txt")
    pins_record(path, flat_levels(), tail=(post_pins.PINS.index("wp3"), 7, 2e-6, 10e-6))
    with pytest.raises(measure.MeasureError, match="wp3 has not settled in state 7"):
        post_pins.state_currents(path)

    # the same tail well inside the state is settled
    pins_record(path, flat_levels(), tail=(post_pins.PINS.index("wp3"), 7, 2e-6, 1e-6))
    currents, _ = post_pins.state_currents(path)
    assert abs(currents[7, post_pins.PINS.index("wp3")]) < 1e-9


def test_a_short_or_garbled_record_fails(tmp_path):
    path = str(tmp_path / "pins.txt")
    pins_record(path, flat_levels(), end=15 * post_pins.STEP)
    with pytest.raises(measure.MeasureError):
        post_pins.figures(path)
    shutil.copy(os.path.join(CASES, "garbled_wrdata.txt"), path)
    with pytest.raises(measure.MeasureError):
        post_pins.figures(path)
    with pytest.raises(measure.MeasureError):
        post_pins.figures(str(tmp_path / "missing.txt"))


def test_state_names_follow_the_deck():
    assert post_pins.state_name(0) == "all 0.3 V / wp 3.0, wn 2.5 V"
    assert post_pins.state_name(6) == "in1, in3 0.3 V; in2, in4 1.3 V / wp 2.5, wn 3.0 V"
    assert post_pins.state_name(19) == "in1, in3 1.3 V; in2, in4 0.3 V / ch 1, 3 at +1; ch 2, 4 at -1"


def test_table_needs_every_corner(tmp_path):
    levels = flat_levels()
    levels[4][post_pins.PINS.index("vb")] = 3e-9
    for corner in pin_table.CORNERS:
        folder = tmp_path / corner / "spec" / "pins" / corner
        folder.mkdir(parents=True)
        pins_record(str(folder / "pins.txt"), levels)
    lines = pin_table.table(str(tmp_path))
    assert lines[0].startswith("# make pin-currents: signoff sim records/camdcc_records.toml pins")
    row = next(line for line in lines if line.startswith("vb "))
    assert row.split()[1:4] == ["3", "3", "3"]
    assert row.endswith(post_pins.state_name(4))

    shutil.rmtree(tmp_path / "ss_cold")
    with pytest.raises(measure.MeasureError):
        pin_table.table(str(tmp_path))
    assert pin_table.main(["pin_table.py", str(tmp_path), str(tmp_path / "out.txt")]) == 1
    assert not (tmp_path / "out.txt").exists()
