import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure  # noqa: E402
import post_array  # noqa: E402

SWEEP = np.arange(0.3, 1.3 + 1e-9, 0.005)


def cubic_h3_db(gain, cubic, amplitude=0.5):
    # y = g x + c x^3 driven by A sin: third harmonic c A^3 / 4 against g A + 3 c A^3 / 4
    return 20 * math.log10(abs(cubic) * amplitude ** 3 / 4 / (gain * amplitude + 0.75 * cubic * amplitude ** 3))


def write_channels(path, cubics, gain=4e-6):
    x = SWEEP - post_array.B
    with open(path, "w") as handle:
        for k, v in enumerate(SWEEP):
            words = []
            for cubic in cubics:
                words += [f"{v:.9e}", f"{gain * x[k] + cubic * x[k] ** 3:.9e}"]
            handle.write(" ".join(words) + "\n")


def test_known_cubic(tmp_path):
    write_channels(tmp_path / "array.txt", [2e-8] * 4)
    value = post_array.figures(str(tmp_path))["bal_h3_db"]
    assert value == pytest.approx(cubic_h3_db(4e-6, 2e-8), abs=0.05)
    # a factor of 2 in the cubic is 6 dB
    write_channels(tmp_path / "array.txt", [4e-8] * 4)
    assert post_array.figures(str(tmp_path))["bal_h3_db"] == pytest.approx(value + 6.0, abs=0.1)


@pytest.mark.parametrize("order", [[1e-7, 1e-8, 1e-8, 1e-8], [1e-8, 1e-8, 1e-8, 1e-7]])
def test_worst_channel_either_end(tmp_path, order):
    write_channels(tmp_path / "array.txt", order)
    assert post_array.figures(str(tmp_path))["bal_h3_db"] == pytest.approx(cubic_h3_db(4e-6, 1e-7), abs=0.05)


def test_sign_of_the_cubic_does_not_hide_it(tmp_path):
    write_channels(tmp_path / "array.txt", [1e-9, -5e-8, 1e-9, 1e-9])
    assert post_array.figures(str(tmp_path))["bal_h3_db"] == pytest.approx(cubic_h3_db(4e-6, -5e-8), abs=0.05)


def test_missing_record(tmp_path):
    with pytest.raises(measure.MeasureError):
        post_array.figures(str(tmp_path))


def test_too_few_channels(tmp_path):
    write_channels(tmp_path / "array.txt", [1e-8] * 3)
    with pytest.raises(measure.MeasureError):
        post_array.figures(str(tmp_path))


def test_garbled_record_fails_the_script(tmp_path):
    (tmp_path / "array.txt").write_text("0.3 nan 0.3 1 0.3 1 0.3 1\nhello\n")
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "post_array.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "bal_h3_db" not in result.stdout
