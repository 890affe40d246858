# ----------------------------------------------------------------------
# test_stage.py  the time guard of a build stage
# ----------------------------------------------------------------------

import subprocess
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
STAGE = ROOT / "tools" / "stage"


def stage(*arguments):
    return subprocess.run([str(STAGE), *arguments], capture_output=True, text=True)


def test_stage_within_its_guard_prints_time_and_ratio():
    # a budget of 0.02 min gives a guard of 1.8 s
    result = stage("quick", "0.02", "sleep", "1")
    assert result.returncode == 0
    assert result.stdout.startswith("stage quick: 1.")
    assert "of its 0.02 min budget, exit 0" in result.stdout


def test_stage_just_past_its_guard_fails_with_its_name():
    result = stage("slow", "0.02", "sleep", "2.2")
    assert result.returncode == 124
    assert "stage slow: time guard of 1.8 s expired" in result.stderr


def test_stage_passes_on_the_exit_status():
    result = stage("broken", "1", "false")
    assert result.returncode == 1
    assert "exit 1" in result.stdout


def test_stage_refuses_a_garbled_budget_or_no_command():
    assert stage("odd", "x", "true").returncode == 2
    assert stage("odd", "0", "true").returncode == 2
    assert stage("empty", "1").returncode == 2
