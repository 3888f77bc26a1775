"""camdcc_seq through the stock OpenROAD flow on ihp-sg13g2; prints slack and violations from its reports."""

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLATFORM = "ihp-sg13g2"
DESIGN = "camdcc_seq"
VARIANT = "seq"
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}
AGREE_NS = 1e-3


class FlowError(ValueError):
    pass


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path}: missing")
    with open(path) as handle:
        return handle.read()


def parse_slack(text):
    """Our own report from flow/slack.tcl: one line a corner, {corner: (setup_ns, hold_ns)}."""
    pattern = re.compile(r"corner (\S+) setup_ns (-?\d+\.\d+) hold_ns (-?\d+\.\d+)")
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = pattern.fullmatch(line.strip())
        if not match:
            raise FlowError(f"slack report, line {number}: not understood: {line!r}")
        corner = match.group(1)
        if corner in slack:
            raise FlowError(f"slack report: corner {corner} twice")
        slack[corner] = (float(match.group(2)), float(match.group(3)))
    if sorted(slack) != sorted(CORNERS):
        raise FlowError(f"slack report: corners {sorted(slack)}, expected {sorted(CORNERS)}")
    return slack


def parse_drc(text):
    """The detailed router's DRC report: the count of violations."""
    count = 0
    expect_detail = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            count += 1
            expect_detail = True
        elif expect_detail and re.fullmatch(r"\tsrcs:.*", line):
            pass
        elif expect_detail and re.fullmatch(
                r"\tbbox = \(-?[\d.]+, -?[\d.]+\) - \(-?[\d.]+, -?[\d.]+\) on Layer \S+", line):
            pass
        else:
            raise FlowError(f"DRC report, line {number}: not understood: {line!r}")
    return count


ANTENNA_LINES = [
    r"Net: \S+",
    r"  Pin: +\S+ \(\S+\)",
    r"    Layer: \S+",
    r"      (Partial|Cumulative)( side)? area ratio: +[\d.]+( \(VIOLATED\))?\s*",
    r"      Required ratio: +[\d.]+ \((Gate|Side|Cumulative|Cumulative side) area\)\s*(\(VIOLATED\))?\s*",
]


def parse_antennas(text):
    """check_antennas' report after routing: the count of nets listed (only violating nets are)."""
    nets = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if not any(re.fullmatch(pattern, line) for pattern in ANTENNA_LINES):
            raise FlowError(f"antenna report, line {number}: not understood: {line!r}")
        nets += line.startswith("Net: ")
    return nets


def parse_derates(text):
    """The derates of the SDC that the final report read: {"early": 0.95, "late": 1.05}."""
    derates = {}
    for line in text.splitlines():
        if line.startswith("set_timing_derate"):
            match = re.fullmatch(r"set_timing_derate -(early|late) (\d+\.\d+)", line.strip())
            if not match:
                raise FlowError(f"SDC: derate not understood: {line!r}")
            derates[match.group(1)] = float(match.group(2))
    return derates


def metric(metrics, name, source):
    if name not in metrics or not isinstance(metrics[name], (int, float)):
        raise FlowError(f"{source}: no figure {name}")
    return metrics[name]


def figures(folders):
    """setup_slack_ns, hold_slack_ns (worst over the corners) and violations from one finished run."""
    reports, logs, results = folders["reports"], folders["logs"], folders["results"]
    slack = parse_slack(read(os.path.join(reports, "seq_slack.rpt")))
    setup = min(value[0] for value in slack.values())
    hold = min(value[1] for value in slack.values())

    derates = parse_derates(read(os.path.join(results, "6_final.sdc")))
    if derates != DERATE:
        raise FlowError(f"SDC: derates {derates}, expected {DERATE}")

    final = json.loads(read(os.path.join(logs, "6_report.json")))
    for name, ours in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        if abs(metric(final, name, "6_report.json") - ours) > AGREE_NS:
            raise FlowError(f"6_report.json: {name} {final[name]} against {ours} from the slack report")

    drc = parse_drc(read(os.path.join(reports, "5_route_drc.rpt")))
    antennas = parse_antennas(read(os.path.join(reports, "drt_antennas.log")))
    route = json.loads(read(os.path.join(logs, "5_2_route.json")))
    for name, ours in (("detailedroute__route__drc_errors", drc),
                       ("detailedroute__antenna__violating__nets", antennas)):
        if metric(route, name, "5_2_route.json") != ours:
            raise FlowError(f"5_2_route.json: {name} {route[name]} against {ours} from the reports")

    return slack, {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": drc + antennas}


def run(work):
    """The stock flow from synthesis to the final report, into work; nothing may change under FLOW_HOME."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    folders = {kind: os.path.join(work, kind, PLATFORM, DESIGN, VARIANT)
               for kind in ("logs", "objects", "reports", "results")}
    for folder in folders.values():
        shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(work, exist_ok=True)

    with tempfile.NamedTemporaryFile(dir=work) as stamp:
        command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}",
                   f"FLOW_VARIANT={VARIANT}", "NUM_CORES=2"]
        # A make above us (make -j -k -O test) passes its flags and jobserver down, and the stock flow
        # run in parallel that way raced on its own targets, so it gets none of them.
        env = {key: value for key, value in os.environ.items()
               if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
        with open(os.path.join(work, "seq_flow.log"), "w") as log:
            done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env)
        if done.returncode:
            raise FlowError(f"the flow stopped (exit {done.returncode}); see {work}/seq_flow.log")
        written = subprocess.run(["find", flow_home, "-newer", stamp.name], capture_output=True, text=True,
                                 check=True).stdout.split()
    if written:
        raise FlowError(f"the flow wrote under FLOW_HOME: {' '.join(written[:5])}")
    return folders


def main():
    work = os.path.join(ROOT, "build", "flow")
    try:
        slack, values = figures(run(work))
    except (FlowError, OSError, json.JSONDecodeError, subprocess.CalledProcessError) as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        print(f"seq_flow: {corner}: setup slack {slack[corner][0]:.3f} ns, hold slack {slack[corner][1]:.3f} ns")
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
