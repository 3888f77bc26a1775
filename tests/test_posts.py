import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import post_bw  # noqa: E402
import post_mac  # noqa: E402
import post_thd  # noqa: E402
import post_supply  # noqa: E402
import post_wake  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

VECTORS = [  # weights, inputs
    ([0, 0, 0, 0], [0, 0, 0, 0]), ([1, 1, 1, 1], [.5, .5, .5, .5]), ([1, 1, 1, 1], [-.5, -.5, -.5, -.5]),
    ([1, 0, 0, 0], [.5, 0, 0, 0]), ([0, -1, 0, 0], [0, .5, 0, 0]), ([.5, .5, .5, .5], [.25, .25, .25, .25]),
]


def write(path, t, columns):
    with open(path, "w") as handle:
        for k, time in enumerate(t):
            handle.write(" ".join(f"{time:.9e} {column[k]:.9e}" for column in columns) + "\n")


def mac_record(path, bend=0.0, vb_current=0.1e-6):
    t = np.arange(0, post_mac.FIRST_SAMPLE + len(VECTORS) * post_mac.HOLD, 10e-9)
    index = np.clip(((t - post_mac.FIRST_SAMPLE + post_mac.HOLD) // post_mac.HOLD).astype(int), 0, len(VECTORS) - 1)
    weights = np.array([VECTORS[k][0] for k in index])
    inputs = np.array([VECTORS[k][1] for k in index])
    sums = np.sum(weights * inputs, axis=1)
    out = 1.65 + 0.4 * sums + bend * sums ** 3
    columns = [out, np.full(t.size, 0.8003), np.full(t.size, 0.8001)]
    columns += [0.8 + inputs[:, i] for i in range(4)]
    columns += [2.75 + 0.25 * weights[:, i] for i in range(4)]
    columns += [2.75 - 0.25 * weights[:, i] for i in range(4)]
    columns.append(np.full(t.size, vb_current))
    write(path, t, columns)


def test_mac_of_a_straight_sum(tmp_path):
    path = tmp_path / "mac.txt"
    mac_record(path)
    post_mac.VECTORS, saved = len(VECTORS), post_mac.VECTORS
    try:
        values = post_mac.figures(str(path))
    finally:
        post_mac.VECTORS = saved
    assert values["err_pct"] < 1e-3
    assert values["gain"] == pytest.approx(0.4, rel=1e-4)
    assert values["fs_v"] == pytest.approx(0.8, rel=1e-4)
    assert values["ivb_ua"] == pytest.approx(0.1, rel=1e-3)
    assert values["xcm_mv"] == pytest.approx(0.2, rel=1e-2)


def test_mac_sees_a_bend(tmp_path):
    path = tmp_path / "mac.txt"
    mac_record(path, bend=-0.01)
    post_mac.VECTORS, saved = len(VECTORS), post_mac.VECTORS
    try:
        values = post_mac.figures(str(path))
    finally:
        post_mac.VECTORS = saved
    assert 0.5 < values["err_pct"] < 3


def test_mac_refuses_a_short_record(tmp_path):
    path = tmp_path / "mac.txt"
    mac_record(path)
    with pytest.raises(measure.MeasureError):
        post_mac.figures(str(path))
    with pytest.raises(measure.MeasureError):
        post_mac.figures(str(tmp_path / "none.txt"))


def wake_record(path, settle=0.3e-6, ready_late=True, excursion=0.0, x_errors=(0.0, 0.0), sign=1, bump=0.0,
                columns=9):
    t = np.arange(0, 6e-6, 2e-9)
    pd_fall, en_rise, clamp_fall = 0.5337e-6, 0.75e-6, 1.55e-6
    ready_rise = 2.05e-6 if ready_late else 1.4e-6
    vmid = 1.65 * (1 - np.exp(-np.clip(t - en_rise, 0, None) / 0.05e-6))
    rise = 1 - np.exp(-(t - clamp_fall) / (settle / np.log(100)))
    out = np.where(t < clamp_fall, vmid, 1.65 + sign * 0.6 * rise)
    out = out + np.where((t > 1.45e-6) & (t < 1.5e-6), excursion, 0.0)
    out = out + np.where((t > 2.3e-6) & (t < 2.32e-6), bump, 0.0)
    near = (t > 1.4e-6) & (t < 1.7e-6)
    b = np.full(t.size, 0.8)
    x1 = b + np.where(near, x_errors[0], 0.0)
    x2 = b + np.where(near, x_errors[1], 0.0)
    vddl = 1.2
    record = [out, vmid, np.where(t < pd_fall, vddl, 0.0), np.where(t < clamp_fall, vddl, 0.0),
              np.where(t < en_rise, 0.0, vddl), np.where(t < ready_rise, 0.0, vddl), x1, x2, b]
    write(path, t, record[:columns])


def test_wake_times_and_checks(tmp_path):
    path = tmp_path / "wake.txt"
    wake_record(path)
    values = post_wake.figures(str(path), 3.3, 1.2)
    assert values["wake_us"] == pytest.approx(1.55 - 0.5337 + 0.3, abs=0.01)
    assert values["clamp_mv"] < 1
    assert values["ready_err_pct"] < 0.1
    assert values["x_b_mv"] < 1e-6 and values["x_diff_mv"] < 1e-6
    assert values["overshoot_pct"] < 1e-6
    wake_record(path, settle=0.6e-6, excursion=0.05)
    slower = post_wake.figures(str(path), 3.3, 1.2)
    assert slower["wake_us"] == pytest.approx(values["wake_us"] + 0.3, abs=0.01)
    assert slower["clamp_mv"] == pytest.approx(50, abs=1)


def test_wake_x_at_release_takes_the_worse_side(tmp_path):
    path = tmp_path / "wake.txt"
    wake_record(path, x_errors=(1.5e-3, -0.4e-3))
    values = post_wake.figures(str(path), 3.3, 1.2)
    assert values["x_b_mv"] == pytest.approx(1.5, abs=1e-6)
    assert values["x_diff_mv"] == pytest.approx(1.9, abs=1e-6)
    wake_record(path, x_errors=(0.4e-3, -1.5e-3))
    values = post_wake.figures(str(path), 3.3, 1.2)
    assert values["x_b_mv"] == pytest.approx(1.5, abs=1e-6)
    assert values["x_diff_mv"] == pytest.approx(1.9, abs=1e-6)


def test_wake_overshoot_follows_the_step(tmp_path):
    path = tmp_path / "wake.txt"
    wake_record(path, bump=0.06)
    assert post_wake.figures(str(path), 3.3, 1.2)["overshoot_pct"] == pytest.approx(10, abs=0.1)
    wake_record(path, sign=-1, bump=-0.03)
    assert post_wake.figures(str(path), 3.3, 1.2)["overshoot_pct"] == pytest.approx(5, abs=0.1)
    wake_record(path, sign=-1, bump=0.03)
    assert post_wake.figures(str(path), 3.3, 1.2)["overshoot_pct"] == pytest.approx(0, abs=1e-6)


def test_wake_sees_an_early_ready_and_refuses_disorder(tmp_path):
    path = tmp_path / "wake.txt"
    wake_record(path, ready_late=False)
    with pytest.raises(measure.MeasureError):
        post_wake.figures(str(path), 3.3, 1.2)
    with pytest.raises(measure.MeasureError):
        post_wake.figures(str(tmp_path / "none.txt"), 3.3, 1.2)


def test_wake_refuses_a_record_without_the_x_nodes(tmp_path):
    path = tmp_path / "wake.txt"
    wake_record(path, columns=6)
    with pytest.raises(measure.MeasureError):
        post_wake.figures(str(path), 3.3, 1.2)


def test_supply_takes_the_worse_power_down(tmp_path):
    path = tmp_path / "supply.txt"
    t = np.arange(0, 16.01e-6, 5e-9)
    current = np.where((t > 2e-6) & (t < 10e-6), 0.9e-3, 1e-9)
    current = np.where(t > 12e-6, 1.5e-6, current)
    write(path, t, [current])
    values = post_supply.figures(str(path))
    assert values["ipd_ua"] == pytest.approx(1.5, rel=1e-3)
    assert values["iact_ma"] == pytest.approx(0.9, rel=1e-3)
    current = np.where(t < 2e-6, 1.5e-6, np.where(t < 10e-6, 0.9e-3, 1e-9))
    write(path, t, [current])
    assert post_supply.figures(str(path))["ipd_ua"] == pytest.approx(1.5, rel=1e-3)
    write(path, t[t < 12e-6], [current[t < 12e-6]])
    with pytest.raises(measure.MeasureError):
        post_supply.figures(str(path))


def bw_record(folder, quality, supply=0.9e-3, pin=-2.5e-8):
    f = np.logspace(3, 9, 241)
    s = 1j * f / 6e6
    gain = np.abs(0.4 / (1 + s / quality + s ** 2))
    write(os.path.join(folder, "bw.txt"), f, [gain])
    with open(os.path.join(folder, "bw_op.txt"), "w") as handle:
        handle.write(f" 0.000000000e+00 {supply:.9e}\n")
    with open(os.path.join(folder, "bw_vb.txt"), "w") as handle:
        handle.write(f" 0.000000000e+00 {pin:.9e}\n")


def test_bw_prints_bandwidth_and_peaking(tmp_path):
    bw_record(str(tmp_path), 1.0)
    values = post_bw.figures(str(tmp_path))
    assert values["peaking_db"] == pytest.approx(1.249, abs=0.02)
    assert 6 < values["bw_mhz"] < 10
    bw_record(str(tmp_path), 2.0)
    assert post_bw.figures(str(tmp_path))["peaking_db"] == pytest.approx(6.301, abs=0.05)
    bw_record(str(tmp_path), 0.5)
    assert post_bw.figures(str(tmp_path))["peaking_db"] == 0.0


def test_bw_gives_the_vb_pin_current_in_either_direction(tmp_path):
    bw_record(str(tmp_path), 1.0, pin=-2.5e-8)
    assert post_bw.figures(str(tmp_path))["ivb_ua"] == pytest.approx(0.025, rel=1e-6)
    bw_record(str(tmp_path), 1.0, pin=1.0e-5)
    assert post_bw.figures(str(tmp_path))["ivb_ua"] == pytest.approx(10.0, rel=1e-6)


def test_bw_refuses_a_missing_or_garbled_vb_record(tmp_path):
    bw_record(str(tmp_path), 1.0)
    os.remove(os.path.join(str(tmp_path), "bw_vb.txt"))
    with pytest.raises(measure.MeasureError):
        post_bw.figures(str(tmp_path))
    bw_record(str(tmp_path), 1.0)
    with open(os.path.join(str(tmp_path), "bw_vb.txt"), "w") as handle:
        handle.write(" 0.000000000e+00 nan\n")
    with pytest.raises(measure.MeasureError):
        post_bw.figures(str(tmp_path))


def test_bw_refuses_an_unbiased_macro_or_a_garbled_record(tmp_path):
    bw_record(str(tmp_path), 1.0, supply=1e-6)
    with pytest.raises(measure.MeasureError):
        post_bw.figures(str(tmp_path))
    bw_record(str(tmp_path), 1.0)
    shutil.copy(os.path.join(CASES, "garbled_wrdata.txt"), os.path.join(str(tmp_path), "bw.txt"))
    with pytest.raises(measure.MeasureError):
        post_bw.figures(str(tmp_path))


def thd_record(path, f0, second):
    t = np.arange(0, 25e-6, 10e-9)
    y = 1.65 + 0.2 * np.sin(2 * np.pi * f0 * t) + second * 0.2 * np.sin(4 * np.pi * f0 * t)
    write(path, t, [y])


def test_spice_numbers():
    assert measure.spice_number("100k") == pytest.approx(1e5)
    assert measure.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert measure.spice_number("300K") == pytest.approx(3e5)
    assert measure.spice_number("2e-6") == pytest.approx(2e-6)
    assert measure.spice_number("10m") == pytest.approx(1e-2)
    for text in ("", "k", "1.2.3", "100x", "fast"):
        with pytest.raises(measure.MeasureError):
            measure.spice_number(text)


def test_thd_follows_the_drive_frequency(tmp_path, monkeypatch):
    path = str(tmp_path / "thd.txt")
    thd_record(path, 300e3, 0.01)
    monkeypatch.setenv("SIGNOFF_F1", "300k")
    figures = post_thd.figures(path)
    assert figures["thd_db"] == pytest.approx(-40.0, abs=0.3)
    assert figures["h2_db"] == pytest.approx(-40.0, abs=0.3)

    # the deck's own 100 kHz when no run sets f1
    thd_record(path, 100e3, 0.003)
    monkeypatch.delenv("SIGNOFF_F1")
    assert post_thd.figures(path)["thd_db"] == pytest.approx(-50.5, abs=0.3)


def test_thd_of_the_short_record_at_1meg(tmp_path, monkeypatch):
    # the deck stops two periods after 5 us of settling, so a 1 MHz record is 7 us long
    path = str(tmp_path / "thd.txt")
    t = np.arange(0, 7e-6 + 5e-9, 10e-9)
    w = 2 * np.pi * 1e6
    y = 1.65 + 0.2 * np.sin(w * t) + 0.001 * np.sin(2 * w * t) + 0.0004 * np.sin(3 * w * t)
    write(path, t, [y])
    monkeypatch.setenv("SIGNOFF_F1", "1meg")
    figures = post_thd.figures(path)
    assert figures["h2_db"] == pytest.approx(-46.0, abs=0.2)
    assert figures["h3_db"] == pytest.approx(-54.0, abs=0.2)
    assert figures["thd_db"] == pytest.approx(-45.35, abs=0.2)

    # read as the deck's 100 kHz, the same record is shorter than two periods
    monkeypatch.delenv("SIGNOFF_F1")
    with pytest.raises(measure.MeasureError):
        post_thd.figures(path)


def test_thd_refuses_a_garbled_frequency(tmp_path, monkeypatch):
    path = str(tmp_path / "thd.txt")
    thd_record(path, 100e3, 0.01)
    monkeypatch.setenv("SIGNOFF_F1", "fast")
    with pytest.raises(measure.MeasureError):
        post_thd.figures(path)
