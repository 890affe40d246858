# ----------------------------------------------------------------------
# test_results.py  results table of the library
# ----------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from oxadderdeck.study.composition import StudyError
from oxadderdeck.study.results import check_thresholds, main, render
from oxadderdeck.study.xor2 import kit_sites

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "results" / "run"
BOTH = ROOT / "tests" / "cases" / "results" / "both"
FOUR = ROOT / "tests" / "cases" / "results" / "four"
TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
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
    assert "oxa_fa28_1, oxa_fa9b_1 and oxa_fa13a_1 are not built yet, so their rows and ratios" in text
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
    assert "oxa_fa9b_1 and oxa_fa13a_1 are not built yet, so their rows and ratios" in text
    assert "oxa_fa28_1 is not" not in text and "oxa_fa28_1 and" not in text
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


# ----------------------------------------------------------------------
# four adders
# ----------------------------------------------------------------------

def copy_of(tmp_path, case=FOUR):
    build = tmp_path / "build"
    shutil.copytree(case, build)
    return build


def edit_report(build, corner, change):
    path = build / "char" / corner / "report.json"
    report = json.loads(path.read_text())
    change(report["cells"])
    path.write_text(json.dumps(report))


def liberty(build, corner):
    return build / "lib" / f"oxa_{corner}.lib"


def tables_of(lines, cell, key):
    """Line numbers of the `key` tables of one cell."""
    start = lines.index(f"  cell ({cell}) {{")
    end = next((k for k in range(start + 1, len(lines)) if lines[k].startswith("  cell (")), len(lines))
    return [k for k in range(start, end) if lines[k].strip().startswith(f"{key} (")]


def middle_entry(lines, table):
    row = lines[table + 6].split('"')
    return row, row[1].split(", ")


def set_middle(build, corner, cell, key, number, value):
    """Value at the middle of the number-th `key` table of a cell in the case's Liberty."""
    path = liberty(build, corner)
    lines = path.read_text().splitlines()
    table = tables_of(lines, cell, key)[number]
    row, entries = middle_entry(lines, table)
    entries[2] = f"{value:.6g}"
    row[1] = ", ".join(entries)
    lines[table + 6] = '"'.join(row)
    path.write_text("\n".join(lines) + "\n")


def retime(build, corner, cell, delay):
    """Worst delay of a cell in both the report and the Liberty of one corner."""
    lines = liberty(build, corner).read_text().splitlines()
    report = json.loads((build / "char" / corner / "report.json").read_text())
    old = report["cells"][cell]["middle"]["worst_delay_ns"]
    found = [(key, number) for key in ("cell_rise", "cell_fall")
             for number, table in enumerate(tables_of(lines, cell, key))
             if float(middle_entry(lines, table)[1][2]) == old]
    assert len(found) == 1
    set_middle(build, corner, cell, *found[0], delay)
    edit_report(build, corner, lambda cells: cells[cell]["middle"].__setitem__("worst_delay_ns", delay))


def test_four_adders_against_the_reference_and_the_kit():
    text = render("the case run", FOUR)
    assert "rows and ratios are left out" not in text and "not measured" not in text
    assert "oxa_xor2_1 is not built yet, so it is not set against sg13g2_xor2_1 here." in text

    # reference first, then the SERF, 9B and 13A adders, then the kit composition
    order = [text.index(f"   * - {cell}\n     - ") for cell in
             ("oxa_fa28_1", "oxa_fa18a_1", "oxa_fa9b_1", "oxa_fa13a_1", "kit composition")]
    assert order == sorted(order)
    assert rows_of(text, "oxa_fa9b_1")[:6] == ["30.00", "8", "1.500 (B->CO_N !A&CI rise)",
                                                "3.200 (B->CO_N !A&CI rise)", "1.750", "3.500"]
    assert rows_of(text, "oxa_fa13a_1")[:6] == ["40.00", "11", "1.875 (CI->S_N A&B fall)",
                                                 "4.375 (CI->S_N A&B fall)", "2.250", "4.500"]

    # reference 50 um2, 1.0 and 2.5 ns; kit composition 39.9168 um2, 0.7017 and 1.0439 ns
    assert rows_of(text, "oxa_fa18a_1 to oxa_fa28_1") == ["0.73", "2.00", "1.60"]
    assert rows_of(text, "oxa_fa9b_1 to oxa_fa28_1") == ["0.60", "1.50", "1.28"]
    assert rows_of(text, "oxa_fa13a_1 to oxa_fa28_1") == ["0.80", "1.88", "1.75"]
    assert rows_of(text, "oxa_fa28_1 to kit composition") == ["1.25", "1.43", "2.39"]
    assert rows_of(text, "oxa_fa9b_1 to kit composition") == ["0.75", "2.14", "3.07"]
    assert rows_of(text, "oxa_fa13a_1 to kit composition") == ["1.00", "2.67", "4.19"]
    assert "oxa_fa28_1 to oxa_fa28_1" not in text

    # energy: 0.4, 0.3, 0.2 and 0.1 of the cell's figure in the four tables at the grid point
    section = text[text.index("3. Internal energy"):]
    assert rows_of(section, "oxa_fa18a_1") == ["90.00", "120.00", "4"]
    assert rows_of(section, "oxa_fa9b_1") == ["81.00", "96.00", "4"]
    assert rows_of(section, "oxa_fa13a_1") == ["99.00", "108.00", "4"]
    assert "   * - oxa_fa13a_1\n     - 111\n     - 5.600 / 0.056\n     - 11.200 / 0.056" in text


CLAIM_9B  = "9B faster than SERF (worst delay, oxa_fa9b_1 to oxa_fa18a_1)"
CLAIM_13A = "13A faster than SERF (worst delay, oxa_fa13a_1 to oxa_fa18a_1)"
POWER_9B  = "9B lower in power than SERF (internal energy, oxa_fa9b_1 to oxa_fa18a_1)"


def test_claims_met_and_not_met():
    text = render("the case run", FOUR)
    assert "Section IV of *Design and Analysis of Low-Power 10-Transistor Full Adders Using Novel" in text
    assert "3.3 V in a 0.6 um process, which the library" in text
    # 13A is faster at typ (1.875 against 2.0 ns) but slower at slow (4.375 against 4.0 ns)
    assert rows_of(text, CLAIM_9B) == ["up to 93% better speed", "0.750", "0.800", "met",
                                       "stretch, gates nothing"]
    assert rows_of(text, CLAIM_13A) == ["up to 93% better speed", "0.938", "1.094", "not met",
                                        "stretch, gates nothing"]
    assert rows_of(text, POWER_9B) == ["up to 12% less power", "0.900", "0.800", "met",
                                       "stretch, gates nothing"]


def test_claim_met_at_one_corner_only_is_not_met(tmp_path):
    build = copy_of(tmp_path)
    retime(build, SLOW, "oxa_fa13a_1", 3.5)
    assert rows_of(render("a run", build), CLAIM_13A)[2:4] == ["0.875", "met"]
    retime(build, TYP, "oxa_fa13a_1", 2.125)
    assert rows_of(render("a run", build), CLAIM_13A)[1:4] == ["1.062", "0.875", "not met"]
    retime(build, TYP, "oxa_fa13a_1", 2.0)
    assert rows_of(render("a run", build), CLAIM_13A)[1:4] == ["1.000", "0.875", "not met"]


@pytest.mark.parametrize("corner, value, ratios", [(TYP, 0.05, ["1.096", "0.800"]),
                                                   (SLOW, 0.07, ["0.900", "1.063"])])
def test_power_claim_not_met_at_either_corner(tmp_path, corner, value, ratios):
    build = copy_of(tmp_path)
    set_middle(build, corner, "oxa_fa9b_1", "rise_power", 0, value)
    assert rows_of(render("a run", build), POWER_9B)[1:4] == ratios + ["not met"]


def test_cell_missing_is_said_plainly(tmp_path):
    build = copy_of(tmp_path)
    for corner in (TYP, SLOW):
        edit_report(build, corner, lambda cells: cells.pop("oxa_fa9b_1"))
    text = render("a run", build)
    assert ("oxa_fa9b_1 is built but not characterised in this run, so its rows and ratios are left "
            "out.") in text
    assert "oxa_fa9b_1 to oxa_fa28_1" not in text and "oxa_fa9b_1 to kit" not in text
    assert "   * - oxa_fa9b_1\n" not in text
    assert rows_of(text, CLAIM_9B)[1:4] == ["-", "-", "not measured"]
    assert rows_of(text, POWER_9B)[1:4] == ["-", "-", "not measured"]
    assert rows_of(text, CLAIM_13A)[3] == "not met"

    (build / "generator" / "oxa_fa9b_1.json").unlink()
    text = render("a run", build)
    assert "oxa_fa9b_1 is not built yet, so its rows and ratios are left out." in text


def test_serf_missing_fails(tmp_path):
    build = copy_of(tmp_path)
    for corner in (TYP, SLOW):
        edit_report(build, corner, lambda cells: cells.pop("oxa_fa18a_1"))
    with pytest.raises(StudyError, match="oxa_fa18a_1 is not characterised at every corner"):
        render("a run", build)


@pytest.mark.parametrize("change, words", [
    (lambda cells: cells["oxa_fa13a_1"]["middle"].pop("worst_delay_arc"),
     "oxa_fa13a_1: no middle.worst_delay_arc"),
    (lambda cells: cells["oxa_fa13a_1"]["middle"].__setitem__("worst_delay_ns", "1.875"),
     "oxa_fa13a_1: middle.worst_delay_ns '1.875' is not a number"),
    (lambda cells: cells["oxa_fa9b_1"]["middle"].__setitem__("worst_slew_ns", None),
     "oxa_fa9b_1: middle.worst_slew_ns None is not a number"),
    (lambda cells: cells["oxa_fa9b_1"].pop("area_um2"), "oxa_fa9b_1: no area_um2"),
    (lambda cells: cells["oxa_fa28_1"]["leakage"]["110"].__setitem__("dc_power_pw", True),
     "oxa_fa28_1: leakage.110.dc_power_pw True is not a number"),
    (lambda cells: cells.__setitem__("oxa_fa9b_1", []), "oxa_fa9b_1: no middle.slew_ns"),
])
def test_missing_or_garbled_report_field_fails(tmp_path, change, words):
    build = copy_of(tmp_path)
    edit_report(build, SLOW, change)
    with pytest.raises(StudyError, match=words):
        render("a run", build)


def test_garbled_sites_fail(tmp_path):
    build = copy_of(tmp_path)
    (build / "generator" / "oxa_fa13a_1.json").write_text('{"cell": "oxa_fa13a_1", "sites": "11"}')
    with pytest.raises(StudyError, match="sites '11' is not a positive whole number"):
        render("a run", build)


# ----------------------------------------------------------------------
# Liberty of the run
# ----------------------------------------------------------------------
# The worst delay is the first group's cell_rise in oxa_fa18a_1 and oxa_fa13a_1 and the second
# group's cell_fall in oxa_fa9b_1 and oxa_fa28_1, and every table is larger away from its middle.

def test_liberty_missing_fails(tmp_path):
    build = copy_of(tmp_path)
    liberty(build, SLOW).unlink()
    with pytest.raises(StudyError, match="no Liberty .*oxa_slow_1p08V_125C.lib"):
        render("a run", build)


def test_liberty_without_a_cell_of_the_report_fails(tmp_path):
    build = copy_of(tmp_path)
    path = liberty(build, TYP)
    path.write_text(path.read_text().replace("cell (oxa_fa9b_1)", "cell (oxa_fa9c_1)"))
    with pytest.raises(StudyError, match="no cell oxa_fa9b_1, so it is not from the run of the report"):
        render("a run", build)


@pytest.mark.parametrize("cell, delay", [("oxa_fa9b_1", 1.5 * (1 + 2e-5)), ("oxa_fa9b_1", 1.5 * (1 - 2e-5)),
                                         ("oxa_fa18a_1", 2.0 * (1 + 2e-5)), ("oxa_fa18a_1", 1.4)])
def test_liberty_of_another_run_fails(tmp_path, cell, delay):
    build = copy_of(tmp_path)
    render("a run", build)
    edit_report(build, TYP, lambda cells: cells[cell]["middle"].__setitem__("worst_delay_ns", delay))
    with pytest.raises(StudyError, match=f"cell {cell}: largest delay at the grid point is .* so the two "
                                         f"are not from one run"):
        render("a run", build)


def test_liberty_within_its_six_digits_of_the_report_passes(tmp_path):
    build = copy_of(tmp_path)
    edit_report(build, TYP, lambda cells: cells["oxa_fa9b_1"]["middle"].__setitem__("worst_delay_ns",
                                                                                    1.5 * (1 + 0.5e-5)))
    assert rows_of(render("a run", build), CLAIM_9B)[1] == "0.750"


def test_energy_of_other_input_edges_fails(tmp_path):
    build = copy_of(tmp_path)
    path = liberty(build, SLOW)
    lines = path.read_text().splitlines()
    at = tables_of(lines, "oxa_fa9b_1", "rise_power")[1] - 1
    assert lines[at] == '        when : "A&CI";'
    lines[at] = '        when : "A&!CI";'
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(StudyError, match="oxa_fa9b_1 and oxa_fa18a_1 do not have the same internal_power"):
        render("a run", build)


@pytest.mark.parametrize("old, new, words", [
    ("0.0648", "0.065", r"middle point \(0.6408, 0.065\), not the grid point \(0.6408, 0.0648\)"),
    ("0.6408", "0.64", r"middle point \(0.64, 0.0648\), not the grid point"),
    ('voltage_unit : "1V";', 'voltage_unit : "1mV";', "voltage_unit '1mV', expected 1V"),
    ("rise_power (energy_template_5x5)", "rise_power (delay_template_5x5)",
     "delay_template_5x5 is a lu_table_template, not a power_lut_template"),
])
def test_garbled_liberty_fails(tmp_path, old, new, words):
    build = copy_of(tmp_path)
    path = liberty(build, TYP)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(StudyError, match=words):
        render("a run", build)


def test_garbled_energy_entry_fails(tmp_path):
    build = copy_of(tmp_path)
    set_middle(build, SLOW, "oxa_fa13a_1", "fall_power", 1, 0.01)
    path = liberty(build, SLOW)
    path.write_text(path.read_text().replace("0.01,", "0.0l,", 1))
    with pytest.raises(StudyError, match="'0.0l' is not a number"):
        render("a run", build)


def test_energy_that_is_not_positive_fails(tmp_path):
    build = copy_of(tmp_path)
    set_middle(build, TYP, "oxa_fa28_1", "rise_power", 0, -0.06)
    # -60 fJ in place of 24 fJ, beside 18, 12 and 6 fJ
    with pytest.raises(StudyError, match="cell oxa_fa28_1: internal energy at the grid point is -24 fJ, "
                                         "not positive"):
        render("a run", build)


# ----------------------------------------------------------------------
# oxa_xor2_1 against sg13g2_xor2_1
# ----------------------------------------------------------------------
# The case's oxa_xor2_1 has linear tables (tests/cases/results/make_cases.py), so each figure at
# the grid point (0.6408 ns, 0.0648 pF) is its formula's: the worst delay is B->X with A = 1,
# 0.16 + 0.5 * 0.6408 + 4 * 0.0648 = 0.7396 ns at typ and twice that at slow, and the worst slew
# 0.02 + 0.3 * 0.6408 + 5 * 0.0648 = 0.53624 ns. The report gives its inputs B first.

XOR = ROOT / "tests" / "cases" / "results" / "xor"


def xor_part(text):
    return text[text.index("5. oxa_xor2_1 against sg13g2_xor2_1"):]


def test_xor_rows_of_both_cells():
    text = xor_part(render("the case run", XOR))
    assert rows_of(text, "oxa_xor2_1") == ["9.07", "5", "0.740 (B->X A rise)", "1.479 (B->X A rise)",
                                           "0.536", "1.072"]
    # kit: 3.84 by 3.78 um, 8 sites of 0.48 um; A->X when B at its own grid entries
    assert rows_of(text, "sg13g2_xor2_1") == ["14.52", "8", "0.658 (A->X B rise)", "0.931 (A->X B rise)",
                                              "0.600", "0.878"]


def test_xor_capacitance_energy_and_leakage():
    text = xor_part(render("the case run", XOR))
    assert "   * - A\n     - oxa_xor2_1\n     - 8.00 / 6.00\n     - 8.00 / 6.00" in text
    assert "   * - B\n     - sg13g2_xor2_1\n     - 5.22 / 5.05\n     - 4.93 / 4.75" in text
    # 4 + 3 fJ and 1 + 8 fJ at typ, twice at slow; kit A with B = 0 from its "!B" group
    assert rows_of(text, "A with B = 0") == ["7.00", "16.68", "14.00", "12.61"]
    assert rows_of(text, "B with A = 1") == ["9.00", "8.15", "18.00", "6.59"]
    assert rows_of(text, "Sum") == ["36.00", "50.41", "72.00", "38.67"]
    # state 01 is A = 0 and B = 1: 20000 pW transient and 60 pW DC, three times each at slow
    assert rows_of(text, "01") == ["20.000 / 0.060", "0.175", "60.000 / 0.180", "0.692"]
    assert rows_of(text, "10") == ["0.700 / 0.070", "0.175", "2.100 / 0.210", "0.837"]


DRIVEN = ("With the other input driven by a kit inverter as well, the arc A with B = 0, X rise of "
          "oxa_xor2_1 is slower than Liberty's sum by more than 10%.")


def test_xor_bench_beside_liberty():
    text = xor_part(render("the case run", XOR))
    # A with B = 0, X rise: 0.0843251 ns of the inverter and 0.1739813 ns of the cell
    assert rows_of(text, "A with B = 0, X rise") == ["0.223", "0.218", "-2.4%", "0.250", "0.258", "+3.3%"]
    assert rows_of(text, "B with A = 1, X rise")[3:] == ["0.240", "0.324", "+34.9%"]
    # with A = 1, X rises as B falls into its 10 fF: the inverter's cell_fall at 0.174 ns is
    # 0.0504068 + 9/22.4 (0.151895 - 0.0504068) = 0.0911832 ns
    assert ("Liberty's sum is not within 10% of the bench for oxa_xor2_1 B with A = 1, X rise "
            "(0.240 ns against 0.324 ns, of which the inverter takes 0.078 ns on the bench and 0.091 ns "
            "in Liberty). " + DRIVEN) in " ".join(text.split())


def edit_bench(build, cell, old, new):
    path = build / "drive" / cell / "typ_1p20V_25C" / "xor2_drive.log"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_xor_bench_agreeing_everywhere(tmp_path):
    build = copy_of(tmp_path, XOR)
    edit_bench(build, "oxa_xor2_1", "delay_b_a1_x_rise_ns = 0.24", "delay_b_a1_x_rise_ns = 0.3")
    text = xor_part(render("a run", build))
    assert ("Liberty's sum agrees with the bench within 10% on every arc of both cells, with the other "
            "input held by a source. " + DRIVEN) in " ".join(text.split())
    assert "not within 10%" not in text


@pytest.mark.parametrize("cell", ["sg13g2_xor2_1", "oxa_xor2_1"])
def test_xor_bench_missing_or_garbled_fails(tmp_path, cell):
    build = copy_of(tmp_path, XOR)
    edit_bench(build, cell, "delay_a_b1_x_fall_ns = ", "delay_a_b1_x_fall_ns = x")
    with pytest.raises(StudyError, match=f"{cell}/typ_1p20V_25C/xor2_drive.log: delay_a_b1_x_fall_ns"):
        render("a run", build)
    (build / "drive" / cell / "typ_1p20V_25C" / "xor2_drive.log").unlink()
    with pytest.raises(StudyError, match=f"no bench log .*{cell}"):
        render("a run", build)


def test_xor_goals():
    text = xor_part(render("the case run", XOR))
    assert rows_of(text, "Area") == ["9.07 um2", "14.52 um2", "0.625", "0.60", "not met",
                                     "goal, gates nothing"]
    assert rows_of(text, "Worst delay at typ_1p20V_25C")[2:5] == ["1.124", "1.20", "met"]
    assert rows_of(text, "Worst delay at slow_1p08V_125C")[2:5] == ["1.588", "1.20", "not met"]
    # worst arcs: 0.320 ns (oxa_xor2_1 B with A = 1, X fall) and 0.2234 ns (kit A with B = 0, X rise)
    assert rows_of(text, "Delay from a kit inverter's input (worst arc) at typ_1p20V_25C")[:5] == [
        "0.320 ns", "0.223 ns", "1.432", "1.20", "not met"]
    assert "Three goals are missed: area (9.07 um2 against 14.52 um2, a ratio of 0.625 where the goal " \
           "is 0.60)" in " ".join(text.split())


@pytest.mark.parametrize("area, result", [(8.709, "met"), (8.7092, "not met")])
def test_xor_area_goal_at_its_limit(tmp_path, area, result):
    # 0.60 of 14.5152 um2 is 8.70912 um2
    build = copy_of(tmp_path, XOR)
    for corner in (TYP, SLOW):
        edit_report(build, corner, lambda cells: cells["oxa_xor2_1"].__setitem__("area_um2", area))
    assert rows_of(xor_part(render("a run", build)), "Area")[4] == result


@pytest.mark.parametrize("old, new, worst", [
    # the worst arc of the bench moves to the other row when the two change places
    ("delay_b_a1_x_fall_ns = 0.32", "delay_b_a1_x_fall_ns = 0.29", "0.300 ns"),
    ("delay_b_a0_x_rise_ns = 0.3", "delay_b_a0_x_rise_ns = 0.33", "0.330 ns"),
])
def test_xor_worst_bench_arc_in_both_orders(tmp_path, old, new, worst):
    build = copy_of(tmp_path, XOR)
    edit_bench(build, "oxa_xor2_1", old, new)
    row = rows_of(xor_part(render("a run", build)),
                  "Delay from a kit inverter's input (worst arc) at typ_1p20V_25C")
    assert row[0] == worst


def test_xor_worst_liberty_arc_in_both_orders(tmp_path):
    # B->X with A = 1 rises slowest (base 0.16 ns); made 0.05 ns faster, B->X with A = 0 (base
    # 0.14 ns) is the worst
    build = copy_of(tmp_path, XOR)
    path = liberty(build, TYP)
    text = path.read_text()
    lines = text.splitlines()
    start = lines.index("  cell (oxa_xor2_1) {")
    groups = [k for k in range(start, len(lines)) if lines[k].strip() == 'when : "A";']
    table = groups[0] + 1
    assert lines[table].strip().startswith("cell_rise")
    for k in range(table + 4, table + 9):
        values = [float(v) - 0.05 for v in lines[k].split('"')[1].split(", ")]
        lines[k] = lines[k].split('"')[0] + '"' + ", ".join(f"{v:.6g}" for v in values) + '"' + \
            lines[k].split('"')[2]
    path.write_text("\n".join(lines) + "\n")
    edit_report(build, TYP, lambda cells: cells["oxa_xor2_1"]["middle"].__setitem__("worst_delay_ns", 0.7196))
    assert rows_of(xor_part(render("a run", build)), "oxa_xor2_1")[2] == "0.720 (B->X !A rise)"


@pytest.mark.parametrize("change, words", [
    (lambda cells: cells["oxa_xor2_1"]["middle"].__setitem__("worst_delay_ns", 0.7397),
     "worst delay at the grid point is 0.7396 ns, where the report gives 0.7397 ns"),
    (lambda cells: cells["oxa_xor2_1"]["middle"].__setitem__("worst_slew_ns", 0.5),
     "worst slew at the grid point is 0.53624 ns"),
    (lambda cells: cells["oxa_xor2_1"]["leakage"]["10"].__setitem__("power_pw", 700.1),
     "leakage of state 01 is 20000 pW, where the report gives 700.1 pW"),
])
def test_xor_liberty_of_another_run_fails(tmp_path, change, words):
    build = copy_of(tmp_path, XOR)
    edit_report(build, TYP, change)
    with pytest.raises(StudyError, match=words):
        render("a run", build)


@pytest.mark.parametrize("change, words", [
    (lambda cells: cells["oxa_xor2_1"].__setitem__("inputs", ["A", "CI"]), "inputs \\['A', 'CI'\\], not A, B"),
    (lambda cells: cells["oxa_xor2_1"]["leakage"].pop("11"), "no leakage.11"),
    (lambda cells: cells["oxa_xor2_1"]["leakage"]["01"].__setitem__("dc_power_pw", "60"),
     "leakage.01.dc_power_pw '60' is not a number"),
    (lambda cells: cells["oxa_xor2_1"]["middle"].__setitem__("load_pf", 0.18), "not the grid point"),
])
def test_xor_garbled_report_fails(tmp_path, change, words):
    build = copy_of(tmp_path, XOR)
    edit_report(build, SLOW, change)
    with pytest.raises(StudyError, match=words):
        render("a run", build)


@pytest.mark.parametrize("old, new, words", [
    ("cell (oxa_xor2_1)", "cell (oxa_xor2_2)", "cell oxa_xor2_1 is not in Liberty"),
    ('when : "A&!B";', 'when : "A";', "when 'A' holds in 2 states, not one"),
    ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1nW";', "leakage_power_unit '1nW', expected 1pW"),
    ('function : "(A^B)";', 'function : "!(A^B)";', "function '!\\(A\\^B\\)' is not A\\^B"),
    ("output_threshold_pct_fall : 50;", "output_threshold_pct_fall : 40;",
     "output_threshold_pct_fall is 50 in .* but 40 in"),
])
def test_xor_garbled_liberty_fails(tmp_path, old, new, words):
    build = copy_of(tmp_path, XOR)
    path = liberty(build, SLOW)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(StudyError, match=words):
        render("a run", build)


def test_xor_missing_energy_group_fails(tmp_path):
    build = copy_of(tmp_path, XOR)
    path = liberty(build, TYP)
    lines = path.read_text().splitlines()
    power = [k for k in range(len(lines)) if lines[k].strip() == "internal_power () {"]
    at = power[-1] + 2
    assert lines[at].strip() == 'when : "A";' and lines[at - 1].strip() == 'related_pin : "B";'
    lines[at] = '        when : "!A";'
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(StudyError, match="a second group of B when !A"):
        render("a run", build)
    del lines[at]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(StudyError, match=r"no conditional internal_power group for B with side state \(1,\)"):
        render("a run", build)


def test_xor_absent_or_not_characterised(tmp_path):
    build = copy_of(tmp_path, XOR)
    for corner in (TYP, SLOW):
        edit_report(build, corner, lambda cells: cells.pop("oxa_xor2_1"))
    text = xor_part(render("a run", build))
    assert "oxa_xor2_1 is built but not characterised in this run, so it is not set against" in text
    (build / "generator" / "oxa_xor2_1.json").unlink()
    text = xor_part(render("a run", build))
    assert "oxa_xor2_1 is not built yet, so it is not set against sg13g2_xor2_1 here." in text


def test_xor_without_its_build_report_fails(tmp_path):
    build = copy_of(tmp_path, XOR)
    (build / "generator" / "oxa_xor2_1.json").unlink()
    with pytest.raises(StudyError, match="no build report .*oxa_xor2_1.json"):
        render("a run", build)


def test_cell_without_a_section_is_named(tmp_path):
    build = copy_of(tmp_path, XOR)
    for corner in (TYP, SLOW):
        edit_report(build, corner, lambda cells: cells.__setitem__("oxa_cmux_1", {}))
    assert "oxa_cmux_1 is characterised in this run but not covered by these results." in \
        " ".join(render("a run", build).split())


SITE_LEF = """SITE  CoreSite
    CLASS       CORE ;
    SIZE        0.48 BY 3.78 ;
END  CoreSite

MACRO case_cell
  CLASS CORE ;
  SIZE {width} BY {height} ;
END case_cell
"""


@pytest.mark.parametrize("width, height, words", [
    ("3.85", "3.78", "case_cell is 3.85 by 3.78 um, which is not a whole number of CoreSite sites"),
    ("3.84", "7.56", "case_cell is 3.84 by 7.56 um, which is not a whole number"),
])
def test_kit_sites_of_a_cell_off_the_site_fail(tmp_path, width, height, words):
    path = tmp_path / "kit.lef"
    path.write_text(SITE_LEF.format(width="3.84", height="3.78"))
    assert kit_sites("case_cell", path) == (14.5152, 8)
    path.write_text(SITE_LEF.format(width=width, height=height))
    with pytest.raises(StudyError, match=words):
        kit_sites("case_cell", path)
    path.write_text(SITE_LEF.format(width="3.84", height="3.78").replace("CoreSite", "CoreSiteX"))
    with pytest.raises(StudyError, match="no SITE CoreSite with a SIZE"):
        kit_sites("case_cell", path)
