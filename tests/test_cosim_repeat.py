import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cosim_repeat  # noqa: E402

# a signoff stand-in: the bench's name picks how the run ends
FAKE_SIGNOFF = """#!/bin/sh
case "$3" in
  seq_bench) exit 0 ;;
  wake) "$(dirname "$0")/ngspice" ;;
esac
exit 1
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "signoff").write_text(FAKE_SIGNOFF)
    (tools / "ngspice").write_text("#!/bin/sh\nsleep 60\n")
    for tool in ("signoff", "ngspice"):
        (tools / tool).chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "build" / "Repeat").mkdir(parents=True)
    return str(tmp_path)


def test_runs_end_finished_or_hung(project):
    runs = [("seq_bench", 1), ("seq_bench", 2), ("wake", 1)]
    results = cosim_repeat.run_all(project, runs, 2, {"seq_bench": 20, "wake": 2})
    assert sorted(results) == [("seq_bench", "finished"), ("seq_bench", "finished"), ("wake", "hung")]
    assert os.path.exists(os.path.join(project, "build", "Repeat", "Wake01.log"))


def test_a_hung_run_leaves_no_ngspice(project):
    cosim_repeat.run_all(project, [("wake", 1)], 1, {"seq_bench": 20, "wake": 1})
    assert not any(name == "ngspice" for _, name in cosim_repeat.descendants(os.getpid()))


def test_a_failed_run_is_counted_as_failed(project, monkeypatch):
    monkeypatch.setitem(cosim_repeat.BENCHES, "seq_bench", ["other"])
    results = cosim_repeat.run_all(project, [("seq_bench", 1)], 1, {"seq_bench": 20, "wake": 2})
    assert results == [("seq_bench", "failed")]
