# ----------------------------------------------------------------------
# test_results.py  results table of the library
# ----------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from oxadderdeck.study.composition import StudyError
from oxadderdeck.study.results import check_thresholds, main, render

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "results" / "run"
BOTH = ROOT / "tests" / "cases" / "results" / "both"
KIT_ROW = ("B rise -> sg13g2_xor2_1 X fall -> sg13g2_xnor2_1 Y rise = S_N with A = 1 and CI = 0")


def rows_of(text, first):
    """Values of the list-table row that begins with `first`."""
    lines = text.splitlines()
    at = lines.index(f"   * - {first}")
    values = []
    for line in lines[at + 1:]:
        if not line.startswith("     - "):
            break
        values.append(line[len("     - "):])
    return values


def test_table_reads_each_figure_and_its_ratio():
    text = render("the case run", CASE)
    assert "The figures come from the case run." in text
    assert "     - 2.000 (A->S_N B&CI fall)" in text
    assert "     - 4.000 (A->S_N B&CI fall)" in text
    assert "oxa_fa28_1 is not built yet" in text
    assert f"     - 0.702 ({KIT_ROW})" in text
    assert "never occurs" not in text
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


def test_both_cells_and_their_ratios():
    text = render("the case run", BOTH)
    assert "not built yet" not in text
    assert rows_of(text, "oxa_fa18a_1")[:3] == ["36.29", "10", "2.000 (A->S_N B&CI fall)"]
    assert rows_of(text, "oxa_fa28_1") == ["50.00", "14", "1.000 (CI->CO !A&B rise)",
                                           "2.500 (CI->CO !A&B rise)", "1.250", "3.000"]

    # kit composition: 39.9168 um2, 0.7017 ns at typ and 1.0439 ns at slow
    assert rows_of(text, "oxa_fa18a_1 to oxa_fa28_1") == ["0.73", "2.00", "1.60"]
    assert rows_of(text, "oxa_fa28_1 to kit composition") == ["1.25", "1.43", "2.39"]
    assert rows_of(text, "oxa_fa18a_1 to kit composition") == ["0.91", "2.85", "3.83"]

    # state 011 of oxa_fa28_1: 2000 pW transient and 20 pW DC at typ, twice the transient at slow
    assert "   * - oxa_fa28_1\n     - 011\n     - 2.000 / 0.020\n     - 4.000 / 0.020" in text


KIT_THRESHOLDS = {**{f"{stem}_{edge}": value
                     for stem, value in (("input_threshold_pct", 50), ("output_threshold_pct", 50),
                                         ("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80))
                     for edge in ("rise", "fall")},
                  "slew_derate_from_library": 1.0}


def thresholds_case(tmp_path, old, new, slow=None):
    path = tmp_path / "characterise.toml"
    text = (ROOT / "cells" / "characterise.toml").read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    corners = {"typ_1p20V_25C":   {"thresholds": KIT_THRESHOLDS, "kit_liberty": "typ.lib"},
               "slow_1p08V_125C": {"thresholds": {**KIT_THRESHOLDS, **(slow or {})},
                                   "kit_liberty": "slow.lib"}}
    return {"corners": corners}, path


def test_kit_thresholds_must_be_those_of_the_characterisation(tmp_path):
    check_thresholds(*thresholds_case(tmp_path, "slew_high_pct = 80", "slew_high_pct = 80"))
    with pytest.raises(StudyError, match="typ.lib: slew_upper_threshold_pct_rise is 80, but the "
                                         "characterisation measures at 90%"):
        check_thresholds(*thresholds_case(tmp_path, "slew_high_pct = 80", "slew_high_pct = 90"))
    with pytest.raises(StudyError, match="slow.lib: slew_derate_from_library is 0.6"):
        check_thresholds(*thresholds_case(tmp_path, "slew_high_pct = 80", "slew_high_pct = 80",
                                          {"slew_derate_from_library": 0.6}))
