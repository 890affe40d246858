# ----------------------------------------------------------------------
# test_results.py  results table of the library
# ----------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from oxadderdeck.study.composition import StudyError
from oxadderdeck.study.results import main, render

CASE = Path(__file__).resolve().parent / "cases" / "results" / "build"


def test_table_reads_each_figure_and_its_ratio():
    text = render("the case run", CASE)
    assert "The figures come from the case run." in text
    assert "     - 2.000 (A->S_N B&CI fall)" in text
    assert "     - 4.000 (A->S_N B&CI fall)" in text
    assert "oxa_fa28_1 is not built yet" in text
    # state 101 is the sixth: 6000 pW transient and 60 pW DC at typ, twice the transient at slow
    assert "     - 101\n     - 6.000 / 0.060\n     - 12.000 / 0.060" in text


def test_missing_report_or_state_fails(tmp_path):
    build = tmp_path / "build"
    shutil.copytree(CASE, build)
    path = build / "char" / "typ_1p20V_25C" / "report.json"
    report = json.loads(path.read_text())
    del report["cells"]["oxa_fa18a_1"]["leakage"]["011"]
    path.write_text(json.dumps(report))
    with pytest.raises(StudyError, match="state 011"):
        render("a run", build)
    path.unlink()
    with pytest.raises(StudyError, match="no characterisation report"):
        render("a run", build)


def test_garbled_report_fails_without_writing(tmp_path):
    build = tmp_path / "build"
    shutil.copytree(CASE, build)
    (build / "char" / "slow_1p08V_125C" / "report.json").write_text("{ not json")
    out = tmp_path / "results.rst"
    assert main(["--run", "a run", "--build", str(build), "--out", str(out)]) == 1
    assert not out.exists()
