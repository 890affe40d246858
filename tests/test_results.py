# ----------------------------------------------------------------------
# test_results.py  results table of the library
# ----------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from oxadderdeck.study.composition import StudyError
from oxadderdeck.study.results import main, render

CASE = Path(__file__).resolve().parent / "cases" / "results" / "run"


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
    with pytest.raises(StudyError, match="leakage.011"):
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


def edit(tmp_path, corner, change):
    build = tmp_path / "build"
    shutil.copytree(CASE, build)
    path = build / "char" / corner / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))
    return build


def test_report_at_another_grid_point_fails(tmp_path):
    def move(report):
        report["cells"]["oxa_fa18a_1"]["middle"]["load_pf"] = 0.3
    with pytest.raises(StudyError, match="not the grid point"):
        render("a run", edit(tmp_path, "slow_1p08V_125C", move))


def test_report_of_the_other_corner_fails(tmp_path):
    def swap(report):
        report["corner"] = "slow_1p08V_125C"
    with pytest.raises(StudyError, match="in the folder of typ_1p20V_25C"):
        render("a run", edit(tmp_path, "typ_1p20V_25C", swap))


def test_cell_at_one_corner_only_fails(tmp_path):
    def add(report):
        report["cells"]["oxa_fa28_1"] = report["cells"]["oxa_fa18a_1"]
    with pytest.raises(StudyError, match="one corner only.*oxa_fa28_1"):
        render("a run", edit(tmp_path, "typ_1p20V_25C", add))


def test_delay_of_zero_fails(tmp_path):
    def zero(report):
        report["cells"]["oxa_fa18a_1"]["middle"]["worst_delay_ns"] = 0.0
    with pytest.raises(StudyError, match="worst_delay_ns is not positive"):
        render("a run", edit(tmp_path, "typ_1p20V_25C", zero))


def test_garbled_build_report_fails(tmp_path):
    build = tmp_path / "build"
    shutil.copytree(CASE, build)
    (build / "generator" / "oxa_fa18a_1.json").write_text("{ not json")
    with pytest.raises(StudyError, match="unreadable build report"):
        render("a run", build)
