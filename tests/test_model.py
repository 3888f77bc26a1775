import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import model  # noqa: E402
import model_records  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

# the sums of the mac bench's vectors, as its deck lists them
MAC_SUMS = [0, 2, -2, -2, 2, 0.5, -0.5, -0.5, 0.5, 0, 0, 0.5, 1.25, -0.625, 1, 1]


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# fit

def test_fit_recovers_a_known_cubic():
    sums = np.linspace(-2, 2, 41)
    outputs = 1.65 + 0.0021 + 0.41 * sums - 0.0009 * sums ** 3
    c0, g, a3, residual = model.fit_odd(sums, outputs)
    assert c0 == pytest.approx(1.6521, abs=1e-12)
    assert g == pytest.approx(0.41, abs=1e-12)
    assert a3 == pytest.approx(-0.0009, abs=1e-12)
    assert residual < 1e-12


def test_fit_keeps_the_sign_of_each_term():
    sums = np.linspace(-2, 2, 21)
    c0, g, a3, _ = model.fit_odd(sums, 1.5 - 0.28 * sums + 0.002 * sums ** 3)
    assert (c0, g, a3) == pytest.approx((1.5, -0.28, 0.002), abs=1e-12)


def test_fit_leaves_even_terms_in_the_residual():
    sums = np.linspace(-2, 2, 41)
    _, g, a3, residual = model.fit_odd(sums, 1.65 + 0.41 * sums + 0.01 * sums ** 2)
    assert g == pytest.approx(0.41, abs=1e-12)
    assert a3 == pytest.approx(0.0, abs=1e-12)
    assert residual > 0.01


def test_fit_refuses_too_few_or_bad_points():
    with pytest.raises(measure.MeasureError):
        model.fit_odd([0.0, 1.0, 2.0], [1.0, 1.4, 1.8])
    with pytest.raises(measure.MeasureError):
        model.fit_odd([1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0])
    with pytest.raises(measure.MeasureError):
        model.fit_odd([0.0, 1.0, 2.0, 3.0], [1.0, math.nan, 1.8, 2.2])
    with pytest.raises(measure.MeasureError):
        model.fit_odd([0.0, 1.0, 2.0, 3.0], [1.0, 1.4, 1.8])


# agreement and full scale

def test_agreement_of_a_known_error():
    transistors = np.array([1.65, 2.47, 0.83, 1.86])
    model_outputs = transistors + np.array([0.0, 0.004, -0.008, 0.002])
    agree, worst = model.agreement(model_outputs, transistors, 0.8)
    assert agree == pytest.approx(1.0, abs=1e-9)
    assert worst == 2


def test_agreement_finds_the_worst_in_either_order():
    transistors = np.array([1.65, 2.47, 0.83, 1.86])
    errors = np.array([0.003, -0.001, 0.0, -0.006])
    forward = model.agreement(transistors + errors, transistors, 0.6)
    backward = model.agreement((transistors + errors)[::-1], transistors[::-1], 0.6)
    assert forward[0] == pytest.approx(1.0, abs=1e-9)
    assert backward[0] == pytest.approx(1.0, abs=1e-9)
    assert (forward[1], backward[1]) == (3, 0)


def test_agreement_refuses_unlike_runs():
    with pytest.raises(measure.MeasureError):
        model.agreement([1.0, 2.0], [1.0, 2.0, 3.0], 0.8)
    with pytest.raises(measure.MeasureError):
        model.agreement([1.0, math.nan], [1.0, 2.0], 0.8)
    with pytest.raises(measure.MeasureError):
        model.agreement([1.0, 2.0], [1.0, 2.0], 0.0)
    with pytest.raises(measure.MeasureError):
        model.agreement([], [], 0.8)


def test_full_scale_is_the_move_from_zero_to_full():
    outputs = np.array([1.65, 2.467, 0.836])
    assert model.full_scale(outputs) == pytest.approx(0.817, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        model.full_scale(np.array([2.467, 1.65, 0.836]))


# vectors, drive and sums

def test_vectors_are_those_of_the_mac_bench():
    sums = [float(np.dot(w, x)) for w, x in model.VECTORS]
    assert sums == pytest.approx(MAC_SUMS, abs=1e-12)
    entries = model.table()
    assert len(entries) == model.FIT_POINTS + len(model.VECTORS) + 1
    assert entries[model.FIT_POINTS + model.FULL] == ((1, 1, 1, 1), (0.5, 0.5, 0.5, 0.5))
    assert entries[-1] == model.AC_POINT


def test_fit_path_has_no_jump_and_covers_both_signs():
    path = model.table()[:model.FIT_POINTS]
    sums = np.array([np.dot(w, x) for w, x in path])
    steps = [max(np.max(np.abs(np.subtract(a[0], b[0]))), np.max(np.abs(np.subtract(a[1], b[1]))))
             for a, b in zip(path, path[1:])]
    assert max(steps) <= 0.05 + 1e-12
    assert sums.min() == pytest.approx(-2.0) and sums.max() == pytest.approx(2.0)
    assert {w[0] for w, _ in path} >= {1, -1}


def test_drive_tables_weights_about_the_gate_centre():
    text = model.drive([((1, 0, -0.5, 0), (0.5, 0, 0, -0.25)), ((0, 0, 0, 0), (0, 0, 0, 0))])
    lines = {line.split()[0]: line for line in text.splitlines() if line and not line.startswith("*")}
    assert lines["bwp1"].endswith("pwl(v(index), 0, 3, 1, 2.75)")
    assert lines["bwn3"].endswith("pwl(v(index), 0, 2.875, 1, 2.75)")
    assert lines["bin4"].endswith("pwl(v(index), 0, 0.55, 1, 0.8)")
    assert lines["vac1"].endswith("ac 1") and lines["vac2"].endswith("ac 0")


def test_weighted_sums_from_pin_voltages():
    row = np.zeros(len(model.PROBES))
    row[1] = 0.801
    row[2:6] = [1.301, 0.301, 0.801, 1.051]
    row[6:10] = [3.0, 2.5, 2.875, 2.75]
    row[10:14] = [2.5, 3.0, 2.625, 2.75]
    assert model.weighted_sums(row[None, :])[0] == pytest.approx(0.5 + 0.5 + 0.0 + 0.0, abs=1e-12)
    row[6:10], row[10:14] = row[10:14].copy(), row[6:10].copy()
    assert model.weighted_sums(row[None, :])[0] == pytest.approx(-1.0, abs=1e-12)


# reading the runs

def sweep_file(path, points, stop=None):
    index = np.arange(points) * model.STEP
    if stop is not None:
        index = index[:stop]
    columns = []
    for probe in range(len(model.PROBES)):
        columns += [index, 1.0 + probe + index]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_sweep_is_read_at_every_whole_index(tmp_path):
    path = sweep_file(tmp_path / "sweep.txt", 9)
    data = model.read_sweep(str(path), 3)
    assert data.shape == (3, len(model.PROBES))
    assert data[:, 0] == pytest.approx([1.0, 2.0, 3.0])


def test_sweep_that_stopped_fails(tmp_path):
    path = sweep_file(tmp_path / "sweep.txt", 9, stop=7)
    with pytest.raises(measure.MeasureError):
        model.read_sweep(str(path), 3)


def test_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.read_sweep(str(tmp_path / "none.txt"), 3)
    with pytest.raises(measure.MeasureError):
        model.read_sweep(os.path.join(CASES, "garbled_wrdata.txt"), 3)


def ac_file(folder, gain, pole):
    f = np.logspace(3, 9, 241)
    response = gain / np.abs(1 + 1j * f / pole)
    np.savetxt(folder / "ac.txt", np.column_stack([f, response]))


def test_pole_of_a_one_pole_response(tmp_path):
    ac_file(tmp_path, 0.41, 3.2e6)
    assert model.pole(str(tmp_path), 0.41) == pytest.approx(3.2e6, rel=0.01)


def test_pole_refuses_an_unbiased_macro(tmp_path):
    ac_file(tmp_path, 0.004, 3.2e6)
    with pytest.raises(measure.MeasureError):
        model.pole(str(tmp_path), 0.41)


def test_pole_needs_its_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.pole(str(tmp_path), 0.41)


# ngspice logs

def test_transient_fallback_fails_the_run():
    assert any("Transient op" in line for line in model.failures(read("model_transient_op.log")))


def test_clean_log_passes():
    assert model.failures(read("model_clean.log")) == []


def test_aborted_analysis_and_errors_fail():
    assert model.failures("Warning: dc simulation(s) aborted\n")
    assert model.failures("Error: no such vector v(out)\n")
    assert model.failures("Error on line 12 : nmodel vdd vss\n")
    assert not model.failures("Note: Dynamic gmin stepping completed\nerror_sum = 1\n")


# the output range

def test_swing_margin_takes_the_nearer_rail_in_either_direction():
    base = {"g": 0.4, "a3": 0.0}
    assert model.swing_margin(base | {"vos": 0.0}, 3.3) == pytest.approx(0.55, abs=1e-12)
    assert model.swing_margin(base | {"vos": 0.1}, 3.3) == pytest.approx(0.45, abs=1e-12)
    assert model.swing_margin(base | {"vos": -0.1}, 3.3) == pytest.approx(0.45, abs=1e-12)


def test_swing_margin_goes_negative_outside_the_range():
    assert model.swing_margin({"g": 0.7, "vos": 0.0, "a3": -0.01}, 3.0) == pytest.approx(1.2 - 1.32, abs=1e-12)


def test_sweep_with_a_garbled_value_fails(tmp_path):
    path = sweep_file(tmp_path / "sweep.txt", 9)
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace(lines[4].split()[1], "nan-ish", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        model.read_sweep(str(path), 3)


# records over the model
PRINTED = """worst agreement at vector 9; fit residual 2.35 mV
agree_pct = 0.2870
g_v = 0.41323
vos_mv = -0.0556
a3_v = -0.00081129
pole_mhz = 3.1972
fs_v = 0.81735
swing_mv = 529.98
"""


def test_figures_are_read_from_the_bench_output():
    figures = model_records.read_figures(PRINTED, "case")
    assert figures["g_v"] == pytest.approx(0.41323)
    assert figures["vos_mv"] == pytest.approx(-0.0556)
    assert figures["a3_v"] == pytest.approx(-0.00081129)
    card = model_records.parameters(figures)
    assert card["fp"] == pytest.approx(3.1972e6) and card["vos"] == pytest.approx(-0.0556e-3)


def test_missing_garbled_or_repeated_figures_fail():
    with pytest.raises(measure.MeasureError):
        model_records.read_figures(PRINTED.replace("pole_mhz = 3.1972\n", ""), "case")
    with pytest.raises(measure.MeasureError):
        model_records.read_figures(PRINTED.replace("g_v = 0.41323", "g_v = 0.41.3"), "case")
    with pytest.raises(measure.MeasureError):
        model_records.read_figures(PRINTED.replace("a3_v = -0.00081129", "a3_v = nan"), "case")
    with pytest.raises(measure.MeasureError):
        model_records.read_figures(PRINTED + "g_v = 0.5\n", "case")


def test_corner_supplies_come_from_the_corners_file():
    assert model_records.corner_supplies("tt") == (3.3, 1.2)
    assert model_records.corner_supplies("ss_cold") == (3.0, 1.08)
    with pytest.raises(measure.MeasureError):
        model_records.corner_supplies("nokit_cold")


def test_linearity_errors_of_a_known_cubic():
    sums = np.linspace(-2, 2, 81)
    outputs = 1.65 + 0.4 * sums + 0.001 * sums ** 3
    ideal, line = model_records.linearity_errors(sums, outputs, 3.3, 0.4, 0.8)
    assert ideal == pytest.approx(0.008 / 0.8 * 100, rel=1e-9)
    assert 0 < line < ideal


def test_linearity_errors_with_an_offset_either_way():
    sums = np.linspace(-2, 2, 81)
    up = model_records.linearity_errors(sums, 1.66 + 0.4 * sums, 3.3, 0.4, 0.8)
    down = model_records.linearity_errors(sums, 1.64 + 0.4 * sums, 3.3, 0.4, 0.8)
    assert up[0] == pytest.approx(1.25, rel=1e-9) and down[0] == pytest.approx(1.25, rel=1e-9)
    assert up[1] == pytest.approx(0.0, abs=1e-9) and down[1] == pytest.approx(0.0, abs=1e-9)


def test_linearity_of_a_zero_sum_pattern():
    sums = np.zeros(5)
    ideal, line = model_records.linearity_errors(sums, np.array([1.651, 1.652, 1.651, 1.650, 1.651]), 3.3, 0.4, 0.8)
    assert ideal == pytest.approx(0.25, rel=1e-6)
    assert line == pytest.approx(0.001 / 0.8 * 100, rel=1e-6)
