import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import post_offset  # noqa: E402

VDD = 3.3
CASES = os.path.join(os.path.dirname(__file__), "cases")


def rows(out_offset, input_offsets, gains, supply=0.95e-3):
    """The offset bench's sweep for a macro with the given output offset, input offsets and channel gains."""
    table = []
    for x, state in post_offset.POINTS:
        weights = post_offset.weights(state)
        out = VDD / 2 + out_offset
        for channel, w in enumerate(weights):
            stepped = x if state and (state - 1) // 4 == channel else 0.0
            out += gains[channel] * w * (stepped + input_offsets[channel])
        table.append([x, state] + [0.25 * w for w in weights] + [out, VDD, supply])
    return table


def write(path, table):
    with open(path, "w") as handle:
        for row in table:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return str(path)


def test_known_offsets_come_back(tmp_path):
    path = write(tmp_path / "offset.txt", rows(0.012, [0.002, -0.003, 0.0005, 0.004], [0.40, 0.41, 0.39, 0.42]))
    values = post_offset.figures(path)
    assert values["out_mv"] == pytest.approx(12.0, abs=0.01)
    assert [values[f"in{k}_mv"] for k in range(1, 5)] == pytest.approx([2.0, -3.0, 0.5, 4.0], abs=0.01)
    assert [values[f"gain{k}"] for k in range(1, 5)] == pytest.approx([0.40, 0.41, 0.39, 0.42], rel=1e-3)


def test_figures_keep_their_names_and_order(tmp_path):
    values = post_offset.figures(write(tmp_path / "offset.txt", rows(0.0, [0.0] * 4, [0.4] * 4)))
    assert list(values) == ["out_mv", "gain1", "in1_mv", "gain2", "in2_mv", "gain3", "in3_mv", "gain4", "in4_mv"]


def test_offset_is_referred_through_the_channel_gain(tmp_path):
    # the same input offset at half the gain gives the same input-referred figure, not half of it
    high = write(tmp_path / "high.txt", rows(0.0, [0.003] * 4, [0.4] * 4))
    low = write(tmp_path / "low.txt", rows(0.0, [0.003] * 4, [0.2] * 4))
    assert post_offset.figures(high)["in1_mv"] == pytest.approx(3.0, abs=0.01)
    assert post_offset.figures(low)["in1_mv"] == pytest.approx(3.0, abs=0.01)


def test_negative_offsets_keep_their_sign(tmp_path):
    values = post_offset.figures(write(tmp_path / "offset.txt", rows(-0.020, [-0.004] * 4, [0.4] * 4)))
    assert values["out_mv"] == pytest.approx(-20.0, abs=0.01)
    assert values["in3_mv"] == pytest.approx(-4.0, abs=0.01)


def test_swapped_weight_points_flip_the_offset(tmp_path):
    table = rows(0.0, [0.003] * 4, [0.4] * 4)
    minus, plus = post_offset.POINTS.index((0.0, 5)), post_offset.POINTS.index((0.0, 7))
    table[minus][6], table[plus][6] = table[plus][6], table[minus][6]
    # the gain is then taken from the w = -1 point as well: 0.4 (0.25 + 0.006) / 0.25 V/V
    in2 = -2 * 0.4 * 0.003 / (2 * 0.4 * 0.256 / 0.25) * 1e3
    assert post_offset.figures(write(tmp_path / "offset.txt", table))["in2_mv"] == pytest.approx(in2, abs=0.01)


def test_the_state_table_steps_one_channel_at_a_time():
    assert post_offset.weights(0) == [0, 0, 0, 0]
    assert [post_offset.weights(state)[0] for state in range(5)] == [0, -1, 0, 1, 0]
    assert post_offset.weights(15) == [0, 0, 0, 1]
    assert post_offset.weights(16) == [0, 0, 0, 0]


def test_dead_channel_fails(tmp_path):
    path = write(tmp_path / "offset.txt", rows(0.0, [0.0] * 4, [0.4, 0.4, 0.0, 0.4]))
    with pytest.raises(measure.MeasureError, match="channel 3"):
        post_offset.figures(path)


def test_an_unbiased_macro_fails(tmp_path):
    table = rows(0.0, [0.0] * 4, [0.4] * 4)
    table[7][8] = 20e-6
    with pytest.raises(measure.MeasureError, match="not biased"):
        post_offset.figures(write(tmp_path / "offset.txt", table))


def test_zero_sum_points_that_disagree_fail(tmp_path):
    table = rows(0.0, [0.0] * 4, [0.4] * 4)
    table[post_offset.POINTS.index((0.0, 12))][6] += 2e-3
    with pytest.raises(measure.MeasureError, match="zero-weight"):
        post_offset.figures(write(tmp_path / "offset.txt", table))


def test_a_sweep_that_stopped_early_fails(tmp_path):
    path = write(tmp_path / "offset.txt", rows(0.0, [0.0] * 4, [0.4] * 4)[:-2])
    with pytest.raises(measure.MeasureError, match="32 points"):
        post_offset.figures(path)


def test_points_out_of_order_fail(tmp_path):
    table = rows(0.0, [0.0] * 4, [0.4] * 4)
    table[2], table[3] = table[3], table[2]
    with pytest.raises(measure.MeasureError, match="row 3 "):
        post_offset.figures(write(tmp_path / "offset.txt", table))


def test_a_weight_on_the_wrong_channel_fails(tmp_path):
    table = rows(0.0, [0.0] * 4, [0.4] * 4)
    row = table[post_offset.POINTS.index((0.0, 5))]
    row[2], row[3] = row[3], row[2]
    with pytest.raises(measure.MeasureError, match="state 5"):
        post_offset.figures(write(tmp_path / "offset.txt", table))


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        post_offset.figures(str(tmp_path / "none.txt"))
    with pytest.raises(measure.MeasureError):
        post_offset.figures(os.path.join(CASES, "offset_garbled.txt"))


def test_a_record_of_the_bench_reads_back():
    values = post_offset.figures(os.path.join(CASES, "offset_tt.txt"))
    assert values["out_mv"] == pytest.approx(-0.0557, abs=1e-3)
    assert values["gain1"] == pytest.approx(0.4065, abs=1e-3)
