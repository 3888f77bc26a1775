import json
import os
import shutil
import sys
import time

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import measure  # noqa: E402
import seq_bench  # noqa: E402
import seq_flow  # noqa: E402
import seq_reset  # noqa: E402

CASES = os.path.join(HERE, "cases")
VDD = 3.3
VDDL = 1.2
STEP = 0.6
TAU = 53e-9
NS = 1e-9


# the sequencer's bench: reference sequence

@pytest.fixture(scope="module")
def timeline():
    return seq_bench.reference(seq_bench.RST_N, seq_bench.PD, seq_bench.STOP)


def entry(timeline, state, after):
    """Start of the first run of state that begins after a time."""
    for start, _, name in seq_bench.runs(timeline):
        if name == state and start > after:
            return start
    raise AssertionError(f"no {state} after {after}")


def test_reference_wakes_on_the_third_edge_after_pd(timeline):
    # pd falls at 1235 ns (edge start plus 1 ns); edges at 1251, 1351, 1451 ns
    assert entry(timeline, seq_bench.START, 1e-6) == pytest.approx(1451 * NS)
    assert entry(timeline, seq_bench.SETTLE, 1e-6) == pytest.approx(2251 * NS)
    assert entry(timeline, seq_bench.RUN, 1e-6) == pytest.approx(2851 * NS)


def test_reference_powers_down_on_the_third_edge_after_pd(timeline):
    assert entry(timeline, seq_bench.OFF, 3.4e-6) == pytest.approx(3751 * NS)
    assert entry(timeline, seq_bench.OFF, 4.6e-6) == pytest.approx(4951 * NS)


def test_reference_resets_at_once_and_restarts_on_the_fifth_edge(timeline):
    # rst_n falls at 7984 ns in START, rises at 8210 ns; edges at 8251 ... 8651 ns
    assert entry(timeline, seq_bench.OFF, 7.9e-6) == pytest.approx(7984 * NS)
    assert entry(timeline, seq_bench.START, 7.9e-6) == pytest.approx(8651 * NS)


def test_reference_counts_are_its_arguments():
    short = seq_bench.reference(seq_bench.RST_N, seq_bench.PD, seq_bench.STOP, n_settle=5)
    assert entry(short, seq_bench.RUN, 1e-6) == pytest.approx(2751 * NS)


def test_the_stimulus_meets_every_window(timeline):
    seq_bench.validate(timeline)


def test_a_window_out_of_step_with_the_stimulus_is_refused(timeline):
    phases = list(seq_bench.PHASES)
    phases[3] = ("pd_in_run", 3467, seq_bench.SETTLE, seq_bench.START)
    with pytest.raises(measure.MeasureError):
        seq_bench.validate(timeline, phases)


def test_an_input_edge_on_a_clock_edge_is_refused():
    with pytest.raises(measure.MeasureError):
        seq_bench.reference(seq_bench.RST_N, [(0, 1), (1248, 0)], seq_bench.STOP)


# the sequencer's bench: checks on made-up records

def record(timeline, encoding=None, tau=TAU, clamp_error=0.0, off_level=0.0, step=STEP):
    """A sequencer and a one-pole output that follow a timeline, on a 1 ns grid."""
    encoding = encoding or seq_bench.OUTPUTS
    t = np.arange(0, seq_bench.STOP + NS / 2, NS)
    outputs = np.zeros((t.size, 3))
    out = np.zeros(t.size)
    targets = {seq_bench.OFF: off_level, seq_bench.START: VDD / 2 + clamp_error,
               seq_bench.SETTLE: VDD / 2 + step, seq_bench.RUN: VDD / 2 + step, None: 0.0}
    decay = np.exp(-NS / tau)
    for k, time in enumerate(t):
        state = seq_bench.state_at(timeline, min(time, seq_bench.STOP - NS / 2))
        outputs[k] = VDDL * np.array(encoding[state] if state else (0, 0, 0))
        previous = out[k - 1] if k else 0.0
        out[k] = targets[state] + (previous - targets[state]) * decay
    data = np.column_stack([np.zeros((t.size, 3)), outputs, out])
    return t, data


def failed(results):
    return sorted(name for name, passed, _ in results if not passed)


def test_a_true_sequencer_passes(timeline):
    results = seq_bench.check(*record(timeline), VDD, VDDL, timeline)
    assert failed(results) == []
    assert [name for name, _, _ in results] == [phase[0] for phase in seq_bench.PHASES] + [
        "levels", "mid_rail", "power_down", "ready_settled"]


def test_settle_one_short_fails_the_windows_with_a_wake(timeline):
    short = seq_bench.reference(seq_bench.RST_N, seq_bench.PD, seq_bench.STOP, n_settle=seq_bench.N_SETTLE - 1)
    results = seq_bench.check(*record(short), VDD, VDDL, timeline)
    assert failed(results) == ["pd_in_settle", "ready_settled", "reset_in_run", "reset_in_settle", "wake"]


def test_start_one_long_fails(timeline):
    long = seq_bench.reference(seq_bench.RST_N, seq_bench.PD, seq_bench.STOP, n_start=9)
    assert "wake" in failed(seq_bench.check(*record(long), VDD, VDDL, timeline))


def test_ready_in_settle_fails(timeline):
    early = dict(seq_bench.OUTPUTS)
    early[seq_bench.SETTLE] = (1, 0, 1)
    results = seq_bench.check(*record(timeline, encoding=early), VDD, VDDL, timeline)
    assert {"wake", "pd_in_settle", "ready_settled"} <= set(failed(results))


def test_swapped_en_and_clamp_fail(timeline):
    t, data = record(timeline)
    data[:, [3, 4]] = data[:, [4, 3]]
    assert "wake" in failed(seq_bench.check(t, data, VDD, VDDL, timeline))


def test_an_output_between_levels_fails(timeline):
    t, data = record(timeline)
    data[(t > 2.5e-6) & (t < 2.6e-6), 5] = 0.5 * VDDL
    results = seq_bench.check(t, data, VDD, VDDL, timeline)
    assert {"levels", "wake"} <= set(failed(results))


def test_mid_rail_has_a_limit_of_10_mv(timeline):
    assert "mid_rail" not in failed(seq_bench.check(*record(timeline, clamp_error=8e-3), VDD, VDDL, timeline))
    assert "mid_rail" in failed(seq_bench.check(*record(timeline, clamp_error=12e-3), VDD, VDDL, timeline))
    assert "mid_rail" in failed(seq_bench.check(*record(timeline, clamp_error=-12e-3), VDD, VDDL, timeline))


def test_power_down_has_a_limit_of_50_mv(timeline):
    assert "power_down" not in failed(seq_bench.check(*record(timeline, off_level=40e-3), VDD, VDDL, timeline))
    assert "power_down" in failed(seq_bench.check(*record(timeline, off_level=60e-3), VDD, VDDL, timeline))


def test_slow_settling_fails_ready(timeline):
    # 0.6 us of SETTLE is 3 time constants of 0.2 us: 5 % of the step left
    assert "ready_settled" in failed(seq_bench.check(*record(timeline, tau=0.2e-6), VDD, VDDL, timeline))


def test_an_output_that_stays_at_mid_rail_fails_ready(timeline):
    results = seq_bench.check(*record(timeline, step=0.0), VDD, VDDL, timeline)
    assert failed(results) == ["ready_settled"]


def starts(timeline, state):
    return [run for run in seq_bench.runs(timeline) if run[2] == state]


@pytest.mark.parametrize("order", [(30e-3, 20e-3), (20e-3, 30e-3)])
def test_mid_rail_reports_the_worst_start(timeline, order):
    t, data = record(timeline)
    long_starts = [run for run in starts(timeline, seq_bench.START) if run[1] - run[0] > seq_bench.MID_DELAY]
    for (start, end, _), error in zip(long_starts[:2], order):
        data[(t > start + 0.5e-6) & (t < end - 2 * NS), 6] += error
    passed, seen = seq_bench.check_mid_rail(t, data[:, 6], timeline, VDD)
    assert not passed
    assert seen.startswith("output 30.00 mV")


@pytest.mark.parametrize("order", [(0.2, 0.1), (0.1, 0.2)])
def test_power_down_reports_the_worst_off(timeline, order):
    t, data = record(timeline)
    long_offs = [run for run in starts(timeline, seq_bench.OFF) if run[1] - run[0] > seq_bench.OFF_DELAY]
    for (start, end, _), level in zip(long_offs[1:3], order):
        data[(t > start + 0.4e-6) & (t < end - 2 * NS), 6] = level
    passed, seen = seq_bench.check_power_down(t, data[:, 6], timeline)
    assert not passed
    assert seen.startswith("output 200.00 mV")


@pytest.mark.parametrize("order", [(0.03, 0.02), (0.02, 0.03)])
def test_ready_reports_the_worst_run(timeline, order):
    t, data = record(timeline)
    runs = starts(timeline, seq_bench.RUN)
    for (start, _, _), error in zip(runs[:2], order):
        data[(t > start - 10 * NS) & (t < start + 10 * NS), 6] += error * STEP
    passed, seen = seq_bench.check_ready(t, data[:, 6], data[:, 5], timeline, VDD, VDDL)
    assert not passed
    assert float(seen.split()[1]) == pytest.approx(3.0, abs=0.005)


# the sequencer's bench: its record

def write_record(path, t, data):
    with open(path, "w") as handle:
        for k, time in enumerate(t):
            handle.write(" ".join(f"{time:.9e} {value:.9e}" for value in data[k]) + "\n")


def test_a_written_record_reads_back(tmp_path, timeline):
    t, data = record(timeline)
    write_record(tmp_path / "seq_bench.txt", t, data)
    back_t, back = seq_bench.read(str(tmp_path / "seq_bench.txt"))
    assert back_t.size == t.size
    assert np.allclose(back, data, atol=1e-6)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        seq_bench.read(str(tmp_path / "seq_bench.txt"))


def test_a_garbled_record_fails():
    with pytest.raises(measure.MeasureError):
        seq_bench.read(os.path.join(CASES, "garbled_wrdata.txt"))


def test_a_record_that_stops_early_fails(tmp_path, timeline):
    t, data = record(timeline)
    keep = t < 10e-6
    write_record(tmp_path / "seq_bench.txt", t[keep], data[keep])
    with pytest.raises(measure.MeasureError):
        seq_bench.read(str(tmp_path / "seq_bench.txt"))


# the sequencer's bench: a co-simulation that loaded nothing

def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_a_log_with_an_unloaded_sequencer_is_caught():
    assert "Unable to open input file" in seq_bench.load_error(read_case("cosim_unloaded.log"))


def test_a_clean_log_is_not_caught():
    assert seq_bench.load_error(read_case("cosim_loaded.log")) is None


@pytest.mark.parametrize("line", [
    "Instance: aseq   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.",
    "d_cosim failed to load simulation binary ivlng.",
    'Error opening osdi lib "camdcc.osdi": No such file or directory!',
])
def test_each_load_error_is_caught_alone(line):
    assert seq_bench.load_error(read_case("cosim_loaded.log") + line + "\n") == line


def fake_ngspice(tmp_path, monkeypatch, script):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\n" + script)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def test_a_hung_run_with_a_load_error_is_stopped_at_once(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'camdcc_seq: Unable to open input file.'\nexec sleep 60\n")
    start = time.monotonic()
    with pytest.raises(measure.MeasureError, match="did not load"):
        seq_bench.watch(str(tmp_path), "seq_bench.sp")
    assert time.monotonic() - start < 10


def test_a_run_past_the_time_limit_is_stopped(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exec sleep 60\n")
    with pytest.raises(measure.MeasureError, match="still running"):
        seq_bench.watch(str(tmp_path), "seq_bench.sp", time_limit=1.0)


def test_a_failed_ngspice_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: no such vector'\nexit 1\n")
    with pytest.raises(measure.MeasureError, match="status 1"):
        seq_bench.watch(str(tmp_path), "seq_bench.sp")


def test_a_clean_run_passes(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, f"cat {os.path.join(CASES, 'cosim_loaded.log')}\n")
    seq_bench.watch(str(tmp_path), "seq_bench.sp")


def test_the_deck_names_its_files_in_its_own_folder():
    text = seq_bench.deck(VDD, VDDL)
    assert 'sim_args=["./camdcc_seq"]' in text
    assert "pre_osdi camdcc.osdi" in text
    assert "wrdata seq_bench.txt" in text


# the reset test

def test_reset_count_is_read():
    assert seq_reset.count("seq_reset: 1378 samples judged\nunknowns = 3\n") == 3


@pytest.mark.parametrize("text", ["seq_reset: 1378 samples judged\n", "unknowns = 0\nunknowns = 0\n",
                                  "unknowns = many\n"])
def test_reset_without_one_count_fails(text):
    with pytest.raises(ValueError):
        seq_reset.count(text)


# the flow's reports

SLACK = "corner slow setup_ns 78.6709 hold_ns 0.3950\ncorner fast setup_ns 79.1586 hold_ns 0.1006\n"


def test_slack_report_is_read():
    assert seq_flow.parse_slack(SLACK) == {"slow": (78.6709, 0.395), "fast": (79.1586, 0.1006)}


@pytest.mark.parametrize("text", [
    "corner slow setup_ns 78.6709 hold_ns 0.3950\n",
    SLACK + "corner slow setup_ns 1.0 hold_ns 1.0\n",
    SLACK + "worst slack max 78.67\n",
    SLACK.replace("hold_ns 0.1006", "hold_ns n/a"),
    "",
])
def test_a_slack_report_with_a_corner_missing_twice_or_garbled_fails(text):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.parse_slack(text)


def test_drc_report_of_a_short_route_counts_ten():
    with open(os.path.join(CASES, "route_drc_10.rpt")) as handle:
        assert seq_flow.parse_drc(handle.read()) == 10


def test_an_empty_drc_report_counts_none():
    assert seq_flow.parse_drc("") == 0


@pytest.mark.parametrize("text", ["\tsrcs: net:_11_\n", "violation type: Short\n\tat (1, 2)\n",
                                  "Number of violations = 0\n"])
def test_a_garbled_drc_report_fails(text):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.parse_drc(text)


def test_antenna_report_counts_its_nets():
    with open(os.path.join(CASES, "antennas_2.log")) as handle:
        assert seq_flow.parse_antennas(handle.read()) == 2
    assert seq_flow.parse_antennas("") == 0


def test_a_garbled_antenna_report_fails():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.parse_antennas("Net: _00_\n  Pin: hold38/A\n")


def test_derates_are_read():
    text = "set_load 0.01 [get_ports en]\nset_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert seq_flow.parse_derates(text) == {"early": 0.95, "late": 1.05}
    with pytest.raises(seq_flow.FlowError):
        seq_flow.parse_derates("set_timing_derate -late -cell_delay 1.0500\n")


def flow_run(tmp_path, slack=SLACK, final=None, route=None, drop=None):
    """A finished run's reports, as the flow leaves them."""
    folders = {kind: str(tmp_path / kind) for kind in ("logs", "reports", "results")}
    for folder in folders.values():
        os.makedirs(folder)
    with open(os.path.join(folders["reports"], "seq_slack.rpt"), "w") as handle:
        handle.write(slack)
    shutil.copy(os.path.join(CASES, "route_drc_10.rpt"), os.path.join(folders["reports"], "5_route_drc.rpt"))
    shutil.copy(os.path.join(CASES, "antennas_2.log"), os.path.join(folders["reports"], "drt_antennas.log"))
    with open(os.path.join(folders["results"], "6_final.sdc"), "w") as handle:
        handle.write("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    final = final or {"finish__timing__setup__ws": 78.6709, "finish__timing__hold__ws": 0.1006}
    route = route or {"detailedroute__route__drc_errors": 10, "detailedroute__antenna__violating__nets": 2}
    with open(os.path.join(folders["logs"], "6_report.json"), "w") as handle:
        json.dump(final, handle)
    with open(os.path.join(folders["logs"], "5_2_route.json"), "w") as handle:
        json.dump(route, handle)
    if drop:
        os.remove(os.path.join(tmp_path, drop))
    return folders


def test_flow_figures_are_the_worst_corner_and_the_sum_of_violations(tmp_path):
    _, values = seq_flow.figures(flow_run(tmp_path))
    assert values == {"setup_slack_ns": 78.6709, "hold_slack_ns": 0.1006, "violations": 12}


def test_flow_figures_take_the_worst_corner_in_either_order(tmp_path):
    swapped = "corner slow setup_ns 79.1586 hold_ns 0.1006\ncorner fast setup_ns 78.6709 hold_ns 0.3950\n"
    _, values = seq_flow.figures(flow_run(tmp_path, slack=swapped))
    assert values["setup_slack_ns"] == 78.6709
    assert values["hold_slack_ns"] == 0.1006


def test_negative_slack_is_kept(tmp_path):
    slack = "corner slow setup_ns -0.2500 hold_ns 0.3950\ncorner fast setup_ns 79.1586 hold_ns -0.0300\n"
    final = {"finish__timing__setup__ws": -0.25, "finish__timing__hold__ws": -0.03}
    _, values = seq_flow.figures(flow_run(tmp_path, slack=slack, final=final))
    assert values["setup_slack_ns"] == -0.25
    assert values["hold_slack_ns"] == -0.03


@pytest.mark.parametrize("drop", ["reports/seq_slack.rpt", "reports/5_route_drc.rpt", "reports/drt_antennas.log",
                                  "results/6_final.sdc", "logs/6_report.json", "logs/5_2_route.json"])
def test_a_missing_report_fails(tmp_path, drop):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.figures(flow_run(tmp_path, drop=drop))


def test_the_flow_metrics_must_agree_with_the_reports(tmp_path):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.figures(flow_run(tmp_path, final={"finish__timing__setup__ws": 70.0,
                                                   "finish__timing__hold__ws": 0.1006}))
    with pytest.raises(seq_flow.FlowError):
        seq_flow.figures(flow_run(tmp_path / "second", route={"detailedroute__route__drc_errors": 0,
                                                              "detailedroute__antenna__violating__nets": 2}))


def test_a_run_without_the_derate_fails(tmp_path):
    folders = flow_run(tmp_path)
    with open(os.path.join(folders["results"], "6_final.sdc"), "w") as handle:
        handle.write("set_timing_derate -early 0.9500\n")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.figures(folders)
