# ----------------------------------------------------------------------
# test_block_flow.py  the block target refuses a missing flow or stale views
# ----------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("flow", ["", "nokit"])
def test_block_without_the_flow_fails_with_a_message(tmp_path, flow):
    # The Makefile runs in a scratch copy, so that a guard that let the recipe on could not
    # remove the project's build/block.
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    home = str(tmp_path / flow) if flow else ""
    if flow:
        (tmp_path / flow).mkdir()
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run(["make", "--no-print-directory", "block", f"FLOW_HOME={home}"], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "OpenROAD-flow-scripts not found; set FLOW_HOME" in result.stderr
    assert not (tmp_path / "build").exists()



# ----------------------------------------------------------------------
# views
# ----------------------------------------------------------------------

COMMITTED = "MACRO oxa_fa18a_1\n  SIZE 4.8 BY 7.56 ;\nEND oxa_fa18a_1\n"


def run_block(tmp_path, built):
    """The block target over a committed LEF and a built one (None for none), with a flow
    folder whose finish target only reports that it was reached and an openroad stand-in."""
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    flow = tmp_path / "flow"
    (flow / "platforms" / "ihp-sg13g2").mkdir(parents=True)
    (flow / "Makefile").write_text("finish:\n\t@echo stand-in flow reached >&2; exit 1\n")
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "openroad").write_text("#!/bin/sh\nexit 0\n")
    (tools / "openroad").chmod(0o755)

    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "oxa_cells.lef").write_text(COMMITTED)
    if built is not None:
        (tmp_path / "build" / "lef").mkdir(parents=True)
        (tmp_path / "build" / "lef" / "oxa_cells.lef").write_text(built)
    (tmp_path / "build" / "block").mkdir(parents=True)
    (tmp_path / "build" / "block" / "earlier.txt").write_text("earlier run\n")

    environment = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")
    return subprocess.run(["make", "--no-print-directory", "block", f"FLOW_HOME={flow}"], cwd=tmp_path,
                          env=environment, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("built", [None, COMMITTED.replace("7.56", "7.20"), COMMITTED + "\n"])
def test_block_over_views_of_another_build_fails(tmp_path, built):
    # a built LEF that is missing, has another size, or is one byte longer
    result = run_block(tmp_path, built)
    assert result.returncode != 0
    assert "does not match the LEF the flow reads" in result.stderr, result.stderr
    assert "stand-in flow reached" not in result.stderr
    assert (tmp_path / "build" / "block" / "earlier.txt").is_file()


def test_block_over_matching_views_reaches_the_flow(tmp_path):
    result = run_block(tmp_path, COMMITTED)
    assert result.returncode != 0
    assert "stand-in flow reached" in result.stderr, result.stderr
    assert "does not match" not in result.stderr
    assert not (tmp_path / "build" / "block" / "earlier.txt").exists()
