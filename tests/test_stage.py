# ----------------------------------------------------------------------
# test_stage.py  the time guard of a build stage
# ----------------------------------------------------------------------

import os
import re
import signal
import subprocess
import tempfile
import time
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
STAGE = ROOT / "tools" / "stage"


def stage(*arguments):
    # Output goes to files rather than pipes, so that a process left running cannot hold the
    # test open until it ends.
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        status = subprocess.run([str(STAGE), *arguments], stdout=out, stderr=err).returncode
        out.seek(0)
        err.seek(0)
        return subprocess.CompletedProcess(arguments, status, out.read(), err.read())


def running(pid):
    try:
        os.kill(pid, 0)
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except (ProcessLookupError, FileNotFoundError):
        return False
    # a zombie has ended and only waits for its new parent to reap it
    return state != "Z"


def gone_soon(pid_file):
    pid = int(pid_file.read_text())
    deadline = time.monotonic() + 1
    while running(pid) and time.monotonic() < deadline:
        time.sleep(0.05)
    if running(pid):
        os.kill(pid, signal.SIGKILL)
        return False
    return True


def leave_a_grandchild(pid_file):
    return ["bash", "-c", f"sleep 30 & echo $! > {pid_file}; wait"]


def test_stage_within_its_guard_prints_time_and_ratio():
    # a budget of 0.02 min gives a guard of 1.8 s
    result = stage("quick", "0.02", "sleep", "0.5")
    assert result.returncode == 0
    assert re.match(r"stage quick: 0\.[5-9] s, ", result.stdout), result.stdout
    assert "of its 0.02 min budget, exit 0" in result.stdout


def test_stage_just_past_its_guard_fails_with_its_name():
    # a budget of 0.01 min gives a guard of 0.9 s
    result = stage("slow", "0.01", "sleep", "1.1")
    assert result.returncode == 124
    assert "stage slow: time guard of 0.9 s expired" in result.stderr


def test_stage_passes_on_the_exit_status():
    result = stage("broken", "1", "false")
    assert result.returncode == 1
    assert "exit 1" in result.stdout


def test_stage_refuses_a_garbled_budget_or_no_command():
    assert stage("odd", "x", "true").returncode == 2
    assert stage("odd", "0", "true").returncode == 2
    assert stage("odd", "1x", "true").returncode == 2
    assert stage("empty", "1").returncode == 2


def test_guard_within_it_passes():
    result = stage("--guard", "0.03", "whole-run", "40", "sleep", "0.5")
    assert result.returncode == 0
    assert re.match(r"stage whole-run: 0\.[5-9] s, ", result.stdout), result.stdout
    assert "of its 40 min budget, exit 0" in result.stdout


def test_guard_just_past_it_fails_with_its_name():
    # a guard of 0.015 min is 0.9 s, whatever the budget
    result = stage("--guard", "0.015", "whole-run", "40", "sleep", "1.1")
    assert result.returncode == 124
    assert "stage whole-run: time guard of 0.9 s expired (budget 40 min)" in result.stderr


def test_stage_refuses_a_garbled_or_missing_guard():
    assert stage("--guard", "x", "odd", "1", "true").returncode == 2
    assert stage("--guard", "0", "odd", "1", "true").returncode == 2
    assert stage("--guard", "odd", "1", "true").returncode == 2
    assert stage("--guard").returncode == 2


def test_guard_stops_a_grandchild(tmp_path):
    pid_file = tmp_path / "grandchild.pid"
    result = stage("--guard", "0.01", "tree", "1", *leave_a_grandchild(pid_file))
    assert result.returncode == 124
    assert gone_soon(pid_file)


def test_outer_guard_stops_the_tree_of_an_inner_stage(tmp_path):
    # the inner guard is 90 s and lives in a process group of its own
    pid_file = tmp_path / "grandchild.pid"
    result = stage("--guard", "0.01", "whole-run", "40",
                   str(STAGE), "inner", "1", *leave_a_grandchild(pid_file))
    assert result.returncode == 124
    assert "stage inner: stopped by SIGTERM" in result.stderr
    assert "stage whole-run: time guard of 0.6 s expired (budget 40 min)" in result.stderr
    assert gone_soon(pid_file)
