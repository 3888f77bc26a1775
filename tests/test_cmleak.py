import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import post_cmleak  # noqa: E402


def record(path, rest, high, low, full, end=10e-6):
    t = np.arange(0, end, 10e-9)
    step = np.floor((t - post_cmleak.FIRST_STEP) / post_cmleak.STEP).astype(int)
    out = np.choose(np.clip(step, 0, 3), [rest, high, low, full]).astype(float)
    out[t < post_cmleak.FIRST_STEP] = 0.0
    with open(path, "w") as handle:
        for time, value in zip(t, out):
            handle.write(f"{time:.9e} {value:.9e}\n")


def test_odd_and_even_parts(tmp_path):
    path = tmp_path / "cmleak.txt"
    # FS 0.8 V; +2 V moves out by +12 mV, -2 V by -4 mV: odd 8 mV (1 %), even 4 mV (0.5 %)
    record(path, 1.65, 1.662, 1.646, 2.45)
    values = post_cmleak.figures(str(path))
    assert values["fs_v"] == pytest.approx(0.8)
    assert values["leak_pct"] == pytest.approx(1.0, abs=1e-3)
    assert values["even_pct"] == pytest.approx(0.5, abs=1e-3)


def test_leak_sign_follows_the_inputs(tmp_path):
    path = tmp_path / "cmleak.txt"
    record(path, 1.65, 1.642, 1.658, 2.45)
    assert post_cmleak.figures(str(path))["leak_pct"] == pytest.approx(-1.0, abs=1e-3)


def test_no_full_scale_fails(tmp_path):
    path = tmp_path / "cmleak.txt"
    record(path, 1.65, 1.65, 1.65, 1.65)
    with pytest.raises(measure.MeasureError):
        post_cmleak.figures(str(path))


def test_short_or_garbled_record_fails(tmp_path):
    short = tmp_path / "short.txt"
    record(short, 1.65, 1.66, 1.64, 2.45, end=7e-6)
    with pytest.raises(measure.MeasureError):
        post_cmleak.figures(str(short))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.65\n1e-6 1.65 2\n")
    with pytest.raises(measure.MeasureError):
        post_cmleak.figures(str(garbled))
    with pytest.raises(measure.MeasureError):
        post_cmleak.figures(str(tmp_path / "none.txt"))
