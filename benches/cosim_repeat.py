"""Repeated co-simulated runs from a copy of the project under a folder whose path has capital letters."""

import argparse
import os
import shutil
import signal
import subprocess
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/camdcc.toml"

BENCHES = {
    "seq_bench": ["seq_bench"],
    "wake": ["wake", "--corner", "tt", "--samples", "0"],
}


def copy_project(source, parent):
    """Copy the project's tracked and new files (not build/) to parent/Camdcc and build it there."""
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=source, check=True,
                            capture_output=True, text=True).stdout.split("\n")
    target = os.path.join(parent, "Camdcc")
    for name in filter(None, listed):
        if name.startswith("build/") or not os.path.isfile(os.path.join(source, name)):
            continue
        os.makedirs(os.path.dirname(os.path.join(target, name)), exist_ok=True)
        shutil.copy2(os.path.join(source, name), os.path.join(target, name))
    with open(os.path.join(parent, "build.log"), "w") as log:
        subprocess.run(["make", "all"], cwd=target, check=True, stdout=log, stderr=subprocess.STDOUT)
    return target


def descendants(pid):
    """Every process below pid, as (pid, name)."""
    children = {}
    for entry in filter(str.isdigit, os.listdir("/proc")):
        try:
            with open(f"/proc/{entry}/stat") as handle:
                text = handle.read()
        except OSError:
            continue
        name = text[text.index("(") + 1:text.rindex(")")]
        parent = int(text.rsplit(")", 1)[1].split()[1])
        children.setdefault(parent, []).append((int(entry), name))
    found, queue = [], [pid]
    while queue:
        for child in children.get(queue.pop(), []):
            found.append(child)
            queue.append(child[0])
    return found


def stop(process):
    """Kill a run and everything it started; whether ngspice was among them."""
    below = descendants(process.pid)
    for pid in [process.pid] + [pid for pid, _ in below]:
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
    process.wait()
    return any(name == "ngspice" for _, name in below)


def run_all(project, runs, jobs, limits):
    """Start the runs, at most jobs at once; each ends finished, failed or hung."""
    waiting = list(runs)
    running = {}
    results = []
    while waiting or running:
        while waiting and len(running) < jobs:
            bench, index = waiting.pop(0)
            folder = f"build/Repeat/{bench.title().replace('_', '')}{index:02d}"
            log = open(os.path.join(project, f"{folder}.log"), "w")
            command = ["signoff", "sim", CONFIG, *BENCHES[bench], "--out", folder]
            process = subprocess.Popen(command, cwd=project, stdout=log, stderr=subprocess.STDOUT)
            running[process] = (bench, index, folder, log, time.monotonic())
        time.sleep(0.5)
        for process, (bench, index, folder, log, start) in list(running.items()):
            seconds = time.monotonic() - start
            status = process.poll()
            if status is None and seconds < limits[bench]:
                continue
            if status is None:
                outcome = "hung" if stop(process) else "failed (over time, no ngspice left)"
            else:
                outcome = "finished" if status == 0 else f"failed (exit {status})"
            log.close()
            del running[process]
            results.append((bench, outcome.split()[0]))
            print(f"{bench} {index:2d}: {outcome} after {seconds:.0f} s ({folder})", flush=True)
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seq", type=int, default=60)
    parser.add_argument("--wake", type=int, default=3)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--seq-seconds", type=float, required=True, help="seq_bench's normal time")
    parser.add_argument("--wake-seconds", type=float, required=True, help="the wake bench's normal time at tt")
    parser.add_argument("--multiple", type=float, required=True, help="a run still going after this many "
                        "normal times has hung")
    parser.add_argument("--project", default=ROOT)
    options = parser.parse_args()
    if not 1 <= options.jobs <= 4:
        parser.error("--jobs must be 1 to 4")

    parent = tempfile.mkdtemp(prefix="CosimRepeat.", dir="/tmp")
    project = copy_project(options.project, parent)
    os.makedirs(os.path.join(project, "build", "Repeat"))
    print(f"cosim-repeat: project copied to {project}; {options.jobs} runs at once", flush=True)

    limits = {"seq_bench": options.multiple * options.seq_seconds,
              "wake": options.multiple * options.wake_seconds}
    runs = [("seq_bench", k + 1) for k in range(options.seq)] + [("wake", k + 1) for k in range(options.wake)]
    results = run_all(project, runs, options.jobs, limits)

    clean = True
    for bench, count in (("seq_bench", options.seq), ("wake", options.wake)):
        outcomes = [outcome for name, outcome in results if name == bench]
        finished, failed, hung = (outcomes.count(word) for word in ("finished", "failed", "hung"))
        clean = clean and finished == count
        print(f"cosim-repeat: {bench}: {count} runs, {finished} finished, {failed} failed, {hung} hung "
              f"(hung: still running after {limits[bench]:.0f} s)")
    print(f"cosim-repeat: runs kept in {project}/build/Repeat")
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())
