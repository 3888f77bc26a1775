import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import figures  # noqa: E402
import measure  # noqa: E402
import post_offset  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write(path, t, columns):
    with open(path, "w") as handle:
        for k, time in enumerate(t):
            handle.write(" ".join(f"{time:.9e} {column[k]:.9e}" for column in columns) + "\n")


def offset_record(path, out_mv, in_mv, gain=0.4, vdd=3.3):
    """An offset bench record: output offset out_mv at zero sum, and each channel through w = -1, 0, +1 at
    x = 0 and 0.25 V, with its input-referred offset in_mv[channel]."""
    with open(path, "w") as handle:
        for x, state in post_offset.POINTS:
            weights = post_offset.weights(state)
            out = vdd / 2 + out_mv * 1e-3
            for channel, w in enumerate(weights):
                stepped = x if state and (state - 1) // 4 == channel else 0.0
                out += gain * w * (stepped + in_mv[channel] * 1e-3)
            row = [x, state] + [0.25 * w for w in weights] + [out, vdd, 0.95e-3]
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def offset_run(runs, corner, count, out_of=lambda k: 0.0):
    parent = os.path.join(runs, f"offset_{corner}", "spec", "offset")
    for k in range(1, count + 1):
        folder = os.path.join(parent, f"{corner}_sample_{k}")
        os.makedirs(folder)
        offset_record(os.path.join(folder, "offset.txt"), out_of(k), [k, -2 * k, 0.5, 3.0])


def test_deck_parameters_of_a_run(tmp_path):
    shutil.copy(os.path.join(CASES, "figures_run.sp"), tmp_path / "run.sp")
    assert figures.deck_parameters(str(tmp_path)) == {"vdd": 3.6, "vddl": 1.32, "temp": 100.0}


def test_deck_parameters_refuse_a_missing_or_garbled_deck(tmp_path):
    with pytest.raises(measure.MeasureError):
        figures.deck_parameters(str(tmp_path))
    text = open(os.path.join(CASES, "figures_run.sp")).read()
    (tmp_path / "run.sp").write_text(text.replace(".param vddl=1.32\n", ""))
    with pytest.raises(measure.MeasureError, match="no vdd, vddl"):
        figures.deck_parameters(str(tmp_path))
    (tmp_path / "run.sp").write_text(text.replace("vdd=3.6", "vdd=three"))
    with pytest.raises(measure.MeasureError, match="not a number"):
        figures.deck_parameters(str(tmp_path))


def test_samples_come_in_numeric_order_and_all_present(tmp_path):
    parent = tmp_path / "offset_tt" / "spec" / "offset"
    for k in (10, 2, 9, 1, 3, 4, 5, 6, 7, 8):
        (parent / f"tt_sample_{k}").mkdir(parents=True)
    (parent / "ff_hot_sample_1").mkdir()
    folders = figures.sample_folders(str(tmp_path), "offset_tt", "offset", "tt", 10)
    assert [os.path.basename(folder) for folder in folders] == [f"tt_sample_{k}" for k in range(1, 11)]
    with pytest.raises(measure.MeasureError):
        figures.sample_folders(str(tmp_path), "offset_tt", "offset", "tt", 11)
    (parent / "tt_sample_4").rmdir()
    with pytest.raises(measure.MeasureError):
        figures.sample_folders(str(tmp_path), "offset_tt", "offset", "tt", 10)
    with pytest.raises(measure.MeasureError):
        figures.sample_folders(str(tmp_path), "offset_ff_hot", "offset", "ff_hot", 1)
    with pytest.raises(measure.MeasureError):
        figures.run_folder(str(tmp_path), "tt", "bw", "tt")


def test_offset_samples_read_every_channel(tmp_path, monkeypatch):
    monkeypatch.setattr(figures, "OFFSET_SAMPLES", 3)
    offset_run(str(tmp_path), "tt", 3, out_of=lambda k: 10.0 * k)
    out, inputs = figures.offset_samples(str(tmp_path), "tt")
    assert out == pytest.approx([10.0, 20.0, 30.0], abs=1e-6)
    assert inputs[:, 0] == pytest.approx([1, 2, 3], abs=1e-6)
    assert inputs[:, 1] == pytest.approx([-2, -4, -6], abs=1e-6)
    assert inputs[:, 3] == pytest.approx([3, 3, 3], abs=1e-6)


def test_offset_samples_refuse_a_garbled_sample(tmp_path, monkeypatch):
    monkeypatch.setattr(figures, "OFFSET_SAMPLES", 2)
    offset_run(str(tmp_path), "tt", 2)
    shutil.copy(os.path.join(CASES, "garbled_wrdata.txt"),
                tmp_path / "offset_tt" / "spec" / "offset" / "tt_sample_2" / "offset.txt")
    with pytest.raises(measure.MeasureError):
        figures.offset_samples(str(tmp_path), "tt")


def test_spread_is_mean_magnitude_plus_three_sigma():
    assert figures.spread([1.0, 2.0, 3.0]) == pytest.approx(5.0)
    assert figures.spread([-1.0, -2.0, -3.0]) == pytest.approx(5.0)
    assert figures.spread([2.0, 2.0, 2.0, 2.0]) == pytest.approx(2.0)


def test_schematic_box(tmp_path):
    box = figures.schematic_box(os.path.join(CASES, "figures_box.sch"))
    assert box == pytest.approx((-420, -240, 500 + figures.RIGHT_MARGIN, 440))
    empty = tmp_path / "empty.sch"
    empty.write_text("v {xschem version=3.4.8RC file_version=1.3}\nG {}\n")
    with pytest.raises(measure.MeasureError):
        figures.schematic_box(str(empty))


def test_main_fails_on_a_missing_or_garbled_run(tmp_path, capsys):
    out = tmp_path / "figures"
    assert figures.main(["figures.py", str(tmp_path), str(out), "bandwidth"]) == 1
    assert not (out / "bandwidth.png").exists()
    for corner in figures.BW_CORNERS:
        folder = tmp_path / corner / "spec" / "bw" / corner
        folder.mkdir(parents=True)
        shutil.copy(os.path.join(CASES, "garbled_wrdata.txt"), folder / "bw.txt")
    assert figures.main(["figures.py", str(tmp_path), str(out), "bandwidth"]) == 1
    assert figures.main(["figures.py", str(tmp_path), str(out), "nosuch"]) == 2
    assert "no figure named nosuch" in capsys.readouterr().err


def test_bandwidth_figure_from_three_corners(tmp_path):
    f = np.logspace(3, 9, 241)
    for corner, pole in zip(figures.BW_CORNERS, (3e6, 2.5e6, 4e6)):
        folder = tmp_path / corner / "spec" / "bw" / corner
        folder.mkdir(parents=True)
        write(str(folder / "bw.txt"), f, [np.abs(0.4 / (1 + 1j * f / pole))])
    assert figures.main(["figures.py", str(tmp_path), str(tmp_path / "out"), "bandwidth"]) == 0
    assert (tmp_path / "out" / "bandwidth.png").stat().st_size > 10000


def test_captions_name_the_runs():
    one = figures.sim_caption("signoff sim records/camdcc_records.toml mac --samples 0", ("tt",), "note")
    assert one.split("\n") == ["signoff sim records/camdcc_records.toml mac --samples 0 --corner tt",
                               figures.SIMULATED, "note"]
    three = figures.sim_caption("signoff sim X bw", ("tt", "ss_cold", "ff_hot"))
    assert three.split("\n")[0] == "signoff sim X bw --corner C, for C = tt, ss_cold, ff_hot"


def test_row_bounds_come_from_the_configuration(monkeypatch, tmp_path):
    assert figures.row_bound("bw", "min") == 2.0
    assert figures.row_bound("in1_offset", "max") == 6.0
    assert figures.row_bound("out_offset", "min") == -45.0
    with pytest.raises(measure.MeasureError):
        figures.row_bound("bw", "max")
    with pytest.raises(measure.MeasureError):
        figures.row_bound("no_such_row", "max")
    (tmp_path / "broken.toml").write_text("[[spec]\nname = ")
    monkeypatch.setattr(figures, "ROOT", str(tmp_path))
    monkeypatch.setattr(figures, "CONFIGURATIONS", ("broken.toml",))
    with pytest.raises(ValueError):
        figures.row_bound("bw", "min")


def test_printed_figures_are_read_once_each(tmp_path):
    path = str(tmp_path / "command.log")
    with open(path, "w") as handle:
        handle.write("worst agreement at vector 9\nagree_pct = 0.2963\ng_v = 0.481811\nvos_mv = -0.62\n")
    assert figures.printed(path, ("g_v", "vos_mv")) == {"g_v": 0.481811, "vos_mv": -0.62}
    with pytest.raises(measure.MeasureError):
        figures.printed(path, ("g_v", "pole_mhz"))
    with pytest.raises(measure.MeasureError):
        figures.printed(str(tmp_path / "none.log"), ("g_v",))
    with open(path, "a") as handle:
        handle.write("g_v = 0.5\n")
    with pytest.raises(measure.MeasureError):
        figures.printed(path, ("g_v",))
    with open(path, "w") as handle:
        handle.write("g_v = fast\n")
    with pytest.raises(measure.MeasureError):
        figures.printed(path, ("g_v",))


def test_gain_figure_reads_each_corner_and_temperature(tmp_path):
    runs = str(tmp_path)
    for corner, vdd in (("tt", 3.3), ("ss_cold", 3.0), ("ff_hot", 3.6)):
        for temp in figures.MODEL_TEMPS:
            folder = os.path.join(runs, f"model_{corner}", "spec", "model", f"{corner}_temp_{float(temp):.1f}")
            os.makedirs(folder)
            with open(os.path.join(folder, "command.log"), "w") as handle:
                handle.write(f"g_v = {0.5 - temp / 500}\n")
            with open(os.path.join(folder, "header.spice"), "w") as handle:
                handle.write(f".param vdd={vdd}\n")
    figures.gain_temperature(runs, str(tmp_path / "gain.png"))
    assert os.path.getsize(tmp_path / "gain.png") > 1000
    assert figures.deck_parameters_of_model(folder) == 3.6
    os.remove(os.path.join(runs, "model_tt", "spec", "model", "tt_temp_100.0", "command.log"))
    with pytest.raises(measure.MeasureError):
        figures.gain_temperature(runs, str(tmp_path / "gain.png"))
