import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# spectra

def sine_record(h2, h3, f0=100e3, periods=2, points=4000, offset=1.65):
    t = np.linspace(0, periods / f0, points)
    w = 2 * np.pi * f0 * t
    return t, offset + 0.4 * np.sin(w) + 0.4 * h2 * np.sin(2 * w + 0.3) + 0.4 * h3 * np.sin(3 * w)


def test_thd_known_harmonics():
    t, y = sine_record(0.01, 0.003)
    total, h2, h3 = measure.thd(t, y, 100e3, 2)
    assert h2 == pytest.approx(-40.0, abs=0.1)
    assert h3 == pytest.approx(20 * math.log10(0.003), abs=0.1)
    assert total == pytest.approx(20 * math.log10(math.hypot(0.01, 0.003)), abs=0.1)


def test_thd_tells_second_from_third():
    _, h2_a, h3_a = measure.thd(*sine_record(0.01, 0.001), 100e3, 2)
    _, h2_b, h3_b = measure.thd(*sine_record(0.001, 0.01), 100e3, 2)
    assert h2_a > h3_a + 15 and h3_b > h2_b + 15


def test_thd_uses_last_periods_only():
    t, y = sine_record(0.0, 0.0, periods=3)
    y = y + np.where(t < 0.9 / 100e3, 0.5 * (t * 100e3) ** 2, 0.0)
    total, _, _ = measure.thd(t, y, 100e3, 2)
    assert total < -80


def test_thd_rejects_short_and_garbled():
    t, y = sine_record(0.01, 0.0, periods=1)
    with pytest.raises(measure.MeasureError):
        measure.thd(t, y, 100e3, 2)
    y[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.thd(t, y, 100e3, 1)
    with pytest.raises(measure.MeasureError):
        measure.thd(t[::-1], y[::-1], 100e3, 1)


# bandwidth

def first_order(f, pole):
    return 2.0 / (1 + 1j * f / pole)


def test_bandwidth_of_a_pole():
    f = np.logspace(3, 9, 301)
    assert measure.bandwidth(f, first_order(f, 3e6)) == pytest.approx(3e6, rel=0.01)
    assert measure.bandwidth(f, first_order(f, 1.5e6)) == pytest.approx(1.5e6, rel=0.01)


def test_bandwidth_takes_the_first_fall_after_peaking():
    f = np.logspace(3, 9, 601)
    s = 1j * f / 5e6
    peaked = 1 / (1 + 0.6 * s + s ** 2)
    value = measure.bandwidth(f, peaked)
    assert 5e6 < value < 12e6


def test_bandwidth_fails_without_fall_or_with_bad_data():
    f = np.logspace(3, 6, 50)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(f, first_order(f, 1e9))
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(f[::-1], first_order(f[::-1], 1e4))
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(f, np.full(f.size, np.nan))


# peaking

def second_order(f, corner, quality):
    s = 1j * f / corner
    return 0.8 / (1 + s / quality + s ** 2)


def test_peaking_of_a_pole_is_zero():
    f = np.logspace(3, 9, 301)
    assert measure.peaking_db(f, first_order(f, 3e6)) == 0.0


def test_peaking_of_a_second_order_response():
    f = np.logspace(5, 8, 3001)
    # |H| peaks at Q / sqrt(1 - 1/(4 Q^2)) over its value at DC
    assert measure.peaking_db(f, second_order(f, 5e6, 1.0)) == pytest.approx(1.249, abs=0.01)
    assert measure.peaking_db(f, second_order(f, 5e6, 2.0)) == pytest.approx(6.301, abs=0.01)
    assert measure.peaking_db(f, second_order(f, 5e6, 0.5)) == 0.0


def test_peaking_fails_on_garbled_input():
    f = np.logspace(3, 9, 50)
    with pytest.raises(measure.MeasureError):
        measure.peaking_db(f, np.full(f.size, np.nan))
    with pytest.raises(measure.MeasureError):
        measure.peaking_db(f[::-1], first_order(f[::-1], 1e6))
    with pytest.raises(measure.MeasureError):
        measure.peaking_db(f[:2], first_order(f[:2], 1e6))
    with pytest.raises(measure.MeasureError):
        measure.peaking_db(f, first_order(f, 1e6)[:-1])


# loop gain and phase margin

def test_loop_gain_recovers_a_loaded_loop():
    # amplifier -A with output resistance ro drives a divider r1, r2: T = A r2 / (r1 + r2 + ro)
    amplifier, ro, r1, r2 = 1000.0, 5e3, 90e3, 10e3
    total = r1 + r2
    share = r2 / total
    v_load = 1.0
    v_drive = -amplifier * share * v_load - ro * v_load / total
    v_node = 1.0
    i_load = v_node / total
    i_return = -(1 + amplifier * share) * v_node / ro
    i_inject = i_load - i_return
    loop = measure.loop_gain(v_drive, v_load, i_load, i_inject)
    assert loop.real == pytest.approx(amplifier * r2 / (total + ro), rel=1e-9)


def two_pole_loop(f, dc, p1, p2):
    s = 1j * f
    return dc / ((1 + s / p1) * (1 + s / p2))


def test_phase_margin_of_two_poles():
    f = np.logspace(2, 10, 2001)
    # unity near 10 MHz with the second pole at 10 MHz: about 45 deg
    pm, ugf = measure.phase_margin(f, two_pole_loop(f, 1e4, 1e3, 10e6))
    assert 44 < pm < 56
    pm_far, _ = measure.phase_margin(f, two_pole_loop(f, 1e4, 1e3, 100e6))
    assert pm_far > 80
    assert ugf == pytest.approx(7.86e6, rel=0.05)


def test_phase_margin_takes_the_worst_crossing():
    f = np.logspace(2, 10, 4001)
    good = two_pole_loop(f, 1e4, 1e3, 200e6)
    s = 1j * f
    bump = 1 + 3 * (s / 50e6) / (1 + 0.05 * s / 50e6 + (s / 50e6) ** 2)
    pm_single, _ = measure.phase_margin(f, good)
    pm_multi, _ = measure.phase_margin(f, good * bump)
    assert pm_multi < pm_single - 10


def test_phase_margin_refuses_positive_feedback_and_no_crossing():
    f = np.logspace(2, 8, 200)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(f, -two_pole_loop(f, 1e3, 1e3, 1e7))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(f, two_pole_loop(f, 1e3, 1e9, 1e10))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(f, two_pole_loop(f, 0.5, 1e3, 1e7))


# settling

def test_settling_time_of_an_exponential():
    t = np.linspace(0, 10e-6, 20001)
    tau = 0.2e-6
    y = 1.65 + 0.8 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / tau))
    value = measure.settling_time(t, y, 1e-6, 2.45, 0.8)
    assert value == pytest.approx(tau * math.log(100), rel=0.01)


def test_settling_time_sees_a_late_excursion_and_a_falling_step():
    t = np.linspace(0, 10e-6, 20001)
    y = np.full(t.size, 0.85)
    y[(t > 3e-6) & (t < 3.2e-6)] = 1.0
    assert measure.settling_time(t, y, 1e-6, 0.85, -0.8) == pytest.approx(2.2e-6, rel=0.01)


def test_settling_time_fails_when_never_settled():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(t, np.sin(1e7 * t), 0.1e-6, 0.0, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(t, np.zeros(t.size), 0.1e-6, 0.0, 0.0)


# weighted-sum fit

def test_fit_finds_the_worst_point():
    sums = np.array([-1.0, -0.5, 0.0, 0.5, 1.0])
    outputs = 1.65 + 0.4 * sums
    outputs[3] += 0.004
    error, gain, offset = measure.fit_weighted_sum(sums, outputs, 0.8)
    assert 0.3 < error < 0.5
    assert gain == pytest.approx(0.4, rel=0.01)
    reversed_error, _, _ = measure.fit_weighted_sum(sums[::-1], outputs[::-1], 0.8)
    assert reversed_error == pytest.approx(error)


def test_fit_with_inverted_gain_is_full_error():
    sums = np.array([-1.0, 0.0, 1.0])
    assert measure.fit_weighted_sum(sums, 1.65 - 0.4 * sums, 0.8)[0] == 100.0


def test_fit_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.fit_weighted_sum([0, 0, 0], [1, 1, 1], 0.8)
    with pytest.raises(measure.MeasureError):
        measure.fit_weighted_sum([0, 1], [1, 2], 0.8)
    with pytest.raises(measure.MeasureError):
        measure.fit_weighted_sum([0, 1, float("nan")], [1, 2, 3], 0.8)


# result files

def test_read_columns(tmp_path):
    path = tmp_path / "ok.txt"
    path.write_text(" 0 1 0 2\n 1 3 1 4\n")
    scale, values = measure.read_columns(str(path), 2)
    assert list(scale) == [0, 1] and values[1, 1] == 4


def test_read_columns_refuses_garbled_and_missing():
    with pytest.raises(measure.MeasureError):
        measure.read_columns(os.path.join(CASES, "garbled_wrdata.txt"), 2)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(os.path.join(CASES, "no_such_file.txt"), 1)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(os.path.join(CASES, "short_wrdata.txt"), 2)


# static transfer

def test_transfer_harmonics_of_a_polynomial():
    v = np.linspace(0.3, 1.3, 201)
    x = v - 0.8
    h2, h3 = measure.transfer_harmonics(v, 2 * x + 0.4 * x ** 2 + 0.1 * x ** 3, 0.8, 0.5)
    # a x + b x^2 + c x^3 with amplitude A: HD2 = b A / 2a, HD3 = c A^2 / 4a (small terms)
    assert h2 == pytest.approx(20 * math.log10(0.4 * 0.5 / 4), abs=0.3)
    assert h3 == pytest.approx(20 * math.log10(0.1 * 0.25 / 8), abs=0.3)
    h2_odd, h3_odd = measure.transfer_harmonics(v, 2 * x + 0.1 * x ** 3, 0.8, 0.5)
    assert h2_odd < -200 and h3_odd == pytest.approx(h3, abs=0.3)


def test_transfer_harmonics_refuses_a_short_sweep():
    v = np.linspace(0.5, 1.1, 61)
    with pytest.raises(measure.MeasureError):
        measure.transfer_harmonics(v, v, 0.8, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.transfer_harmonics(v[::-1], v, 0.8, 0.2)


def test_read_value(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" 3.3 7.8e-04\n")
    assert measure.read_value(str(path)) == pytest.approx(7.8e-4)
    path.write_text(" 3.3 7.8e-04\n 3.3 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_value(str(path))
    with pytest.raises(measure.MeasureError):
        measure.read_value(os.path.join(CASES, "garbled_wrdata.txt"))
