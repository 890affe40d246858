# ----------------------------------------------------------------------
# test_block_flow.py  the block target refuses a missing flow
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
