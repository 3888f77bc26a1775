import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import post_offset  # noqa: E402

VDD = 3.3


def record(path, out_offset, input_offsets, gains, end=21.5e-6):
    """Output of the offset bench's sequence for a macro with the given offsets and channel gains."""
    t = np.arange(0, end, 10e-9)
    step = np.floor((t - post_offset.FIRST_STEP) / post_offset.STEP).astype(int)
    out = np.full(t.size, VDD / 2 + out_offset)
    for channel in range(4):
        first = 1 + 3 * channel
        for k, (w, x) in enumerate(((1, 0.0), (1, 0.25), (-1, 0.0))):
            inside = step == first + k
            out[inside] += gains[channel] * w * (x + input_offsets[channel])
    out[t < post_offset.FIRST_STEP] = 0.0
    with open(path, "w") as handle:
        for time, value in zip(t, out):
            handle.write(f"{time:.9e} {value:.9e} {time:.9e} {VDD:.9e}\n")


def test_known_offsets_come_back(tmp_path):
    path = tmp_path / "offset.txt"
    record(path, 0.012, [0.002, -0.003, 0.0005, 0.004], [0.40, 0.41, 0.39, 0.42])
    values = post_offset.figures(str(path))
    assert values["out_mv"] == pytest.approx(12.0, abs=0.01)
    assert [values[f"in{k}_mv"] for k in range(1, 5)] == pytest.approx([2.0, -3.0, 0.5, 4.0], abs=0.01)
    assert [values[f"gain{k}"] for k in range(1, 5)] == pytest.approx([0.40, 0.41, 0.39, 0.42], rel=1e-3)


def test_offset_is_referred_through_the_channel_gain(tmp_path):
    # the same input offset at half the gain gives the same input-referred figure, not half of it
    high, low = tmp_path / "high.txt", tmp_path / "low.txt"
    record(high, 0.0, [0.003] * 4, [0.4] * 4)
    record(low, 0.0, [0.003] * 4, [0.2] * 4)
    assert post_offset.figures(str(high))["in1_mv"] == pytest.approx(3.0, abs=0.01)
    assert post_offset.figures(str(low))["in1_mv"] == pytest.approx(3.0, abs=0.01)


def test_negative_output_offset_keeps_its_sign(tmp_path):
    path = tmp_path / "offset.txt"
    record(path, -0.020, [0.0] * 4, [0.4] * 4)
    assert post_offset.figures(str(path))["out_mv"] == pytest.approx(-20.0, abs=0.01)


def test_dead_channel_fails(tmp_path):
    path = tmp_path / "offset.txt"
    record(path, 0.0, [0.0] * 4, [0.4, 0.4, 0.0, 0.4])
    with pytest.raises(measure.MeasureError):
        post_offset.figures(str(path))


def test_short_record_fails(tmp_path):
    path = tmp_path / "offset.txt"
    record(path, 0.0, [0.0] * 4, [0.4] * 4, end=15e-6)
    with pytest.raises(measure.MeasureError):
        post_offset.figures(str(path))


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        post_offset.figures(str(tmp_path / "none.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.65 0 3.3\n1e-6 oops 1e-6 3.3\n")
    with pytest.raises(measure.MeasureError):
        post_offset.figures(str(garbled))
