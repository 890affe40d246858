# ----------------------------------------------------------------------
# test_composition.py  area and delay of the kit's full-adder composition
# ----------------------------------------------------------------------

import json
import re
from pathlib import Path

import pytest

from oxadderdeck.study import StudyError
from oxadderdeck.study.composition import (KIT_COMPOSITION, Instance, area, grid_point, kit_lef,
                                           kit_liberty, main, net_load, paths, read_liberty,
                                           same_thresholds, timing, worst)

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "composition"
TYPICAL = "typ_1p20V_25C"
SLEW    = 0.6408
LOAD    = 0.0648


@pytest.fixture(scope="module")
def kit():
    return read_liberty(kit_liberty(TYPICAL))


@pytest.fixture(scope="module")
def small():
    return read_liberty(CASES / "case_small.lib")


def arc_of(cell, related, when):
    found = [arc for arc in cell.arcs if arc.related == related and arc.when == when]
    assert len(found) == 1
    return found[0]


def replaced(cell, instance):
    return tuple(instance if i.cell == cell else i for i in KIT_COMPOSITION)


# ----------------------------------------------------------------------
# kit tables
# ----------------------------------------------------------------------

def test_grid_point_is_the_middle_of_the_library_indices():
    assert grid_point() == (SLEW, LOAD)


def test_xor2_entry_equals_the_kit_text(kit):
    # sg13g2_stdcell_typ_1p20V_25C.lib, cell sg13g2_xor2_1, pin X, the timing group with
    # related_pin A and when !B, cell_rise, row 5 (slew 0.6408 ns), column 4 (load 0.0648 pF)
    written = 0.594935
    text = kit_liberty(TYPICAL).read_text()
    cell = text[text.index("cell (sg13g2_xor2_1) {"):]
    group = re.search(r'related_pin : "A";[^{}]*when : "!B";\s*cell_rise \(\w+\) \{\s*'
                      r'index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \(([^;]*)\);', cell)
    assert group
    index_1 = [float(x) for x in group.group(1).split(",")]
    index_2 = [float(x) for x in group.group(2).split(",")]
    rows = re.findall(r'"([^"]*)"', group.group(3))
    assert (index_1[4], index_2[3]) == (SLEW, LOAD)
    assert float(rows[4].split(",")[3]) == written

    table = arc_of(kit.cell("sg13g2_xor2_1"), "A", "!B").tables["cell_rise"]
    assert table.at(SLEW, LOAD) == written


# ----------------------------------------------------------------------
# interpolation in the made-up table
# ----------------------------------------------------------------------

# case_inv cell_rise, rows slew 0.1 0.3 0.7 ns, columns load 0.01 0.03 0.05 pF:
#   1.0  2.0  1.5
#   3.0  5.0  4.0
#   2.0  4.5  6.0

def test_index_points_give_the_table_values(small):
    table = small.cell("case_inv").arcs[0].tables["cell_rise"]
    assert table.at(0.1, 0.01) == 1.0
    assert table.at(0.3, 0.03) == 5.0
    assert table.at(0.7, 0.05) == 6.0
    assert table.at(0.7, 0.01) == 2.0


def test_interpolation_between_rising_neighbours(small):
    table = small.cell("case_inv").arcs[0].tables["cell_rise"]
    assert table.at(0.15, 0.01) == pytest.approx(1.0 + 0.25 * (3.0 - 1.0))
    assert table.at(0.1, 0.015) == pytest.approx(1.0 + 0.25 * (2.0 - 1.0))


def test_interpolation_between_falling_neighbours(small):
    table = small.cell("case_inv").arcs[0].tables["cell_rise"]
    assert table.at(0.6, 0.01) == pytest.approx(3.0 + 0.75 * (2.0 - 3.0))
    assert table.at(0.1, 0.045) == pytest.approx(2.0 + 0.75 * (1.5 - 2.0))


def test_bilinear_inside_one_square(small):
    table = small.cell("case_inv").arcs[0].tables["cell_rise"]
    t, u = 0.25, 0.75
    by_hand = (1 - t) * (1 - u) * 1.0 + (1 - t) * u * 2.0 + t * (1 - u) * 3.0 + t * u * 5.0
    assert table.at(0.15, 0.025) == pytest.approx(by_hand)
    assert by_hand == pytest.approx(2.4375)


@pytest.mark.parametrize("slew, load", [(0.7 * 1.001, 0.03), (0.1 * 0.999, 0.03),
                                        (0.3, 0.05 * 1.001), (0.3, 0.01 * 0.999)])
def test_point_just_past_the_table_fails(small, slew, load):
    table = small.cell("case_inv").arcs[0].tables["cell_rise"]
    with pytest.raises(StudyError, match="outside the table"):
        table.at(slew, load)


def test_inner_slew_past_the_table_fails(small):
    chain = (Instance("case_inv", (("A", "A"),), (("Y", "P"),)),
             Instance("case_inv", (("A", "P"),), (("Y", "S_N"),)))
    cells = {"case_inv": small.cell("case_inv")}
    with pytest.raises(StudyError, match=r"A rise -> case_inv Y fall -> case_inv Y rise: .*"
                                         r"input slew \(ns\) 0\.9 is outside"):
        paths(chain, cells, 0.3, 0.03)


@pytest.mark.parametrize("slew, load", [(2.5074 * 1.001, LOAD), (SLEW, 0.3 * 1.001)])
def test_kit_grid_point_outside_fails(kit, slew, load):
    with pytest.raises(StudyError, match="outside the table"):
        timing(KIT_COMPOSITION, kit, slew, load)


# ----------------------------------------------------------------------
# arcs, loads and the worst path
# ----------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["case_xor_slow_first", "case_xor_slow_last"])
def test_worst_conditional_arc_in_either_order(small, cell):
    instances = (Instance(cell, (("A", "A"), ("B", "B")), (("Y", "S_N"),)),)
    found = paths(instances, {cell: small.cell(cell)}, 0.5, 0.03)
    longest = worst(found)
    assert longest.delay == pytest.approx(0.5)
    assert longest.describe() == f"A rise -> {cell} Y rise = S_N"
    assert longest.arcs() == f"{cell} A->Y when !B"
    assert sorted(round(path.delay, 6) for path in found) == [0.2, 0.3, 0.4, 0.5]


def test_arc_without_when_only_on_request(small):
    cell = "case_xor_slow_first"
    instances = (Instance(cell, (("A", "A"), ("B", "B")), (("Y", "S_N"),)),)
    found = paths(instances, {cell: small.cell(cell)}, 0.5, 0.03, default_arcs=True)
    assert worst(found).delay == pytest.approx(0.9)
    assert worst(found).arcs() == f"{cell} A->Y without when"


def test_net_load_takes_the_capacitance_of_the_edge(small):
    cell = "case_xor_slow_first"
    cells = {cell: small.cell(cell)}
    inner = (Instance(cell, (("A", "A"), ("B", "P")), (("Y", "S_N"),)),)
    assert net_load("P", "rise", inner, cells, 0.03) == pytest.approx(0.003)
    assert net_load("P", "fall", inner, cells, 0.03) == pytest.approx(0.001)
    at_output = (Instance(cell, (("A", "A"), ("B", "S_N")), (("Y", "CO_N"),)),)
    assert net_load("S_N", "rise", at_output, cells, 0.03) == pytest.approx(0.033)
    assert cells[cell].capacitance["B"]["source"] == "rise_capacitance and fall_capacitance"
    assert cells[cell].capacitance["A"]["source"] == "capacitance"


# ----------------------------------------------------------------------
# the kit composition
# ----------------------------------------------------------------------

def test_area_sum_of_the_lef_sizes():
    cells, total = area(KIT_COMPOSITION, kit_lef())
    assert cells == {"sg13g2_xor2_1": 14.5152, "sg13g2_xnor2_1": 14.5152, "sg13g2_a22oi_1": 10.8864}
    assert total == pytest.approx(39.92, abs=0.005)


def test_made_up_cell_fails(kit):
    instances = replaced("sg13g2_xor2_1", Instance("nokit_xor2_1", (("A", "A"), ("B", "B")), (("X", "P"),)))
    with pytest.raises(StudyError, match="cell nokit_xor2_1 is not in Liberty"):
        timing(instances, kit, SLEW, LOAD)
    with pytest.raises(StudyError, match="nokit_xor2_1: no MACRO"):
        area(instances, kit_lef())


def test_liberty_without_a22oi_fails():
    with pytest.raises(StudyError, match="cell sg13g2_a22oi_1 is not in Liberty"):
        timing(KIT_COMPOSITION, read_liberty(CASES / "no_a22oi.lib"), 0.5, 0.03)


def test_garbled_liberty_fails():
    with pytest.raises(StudyError, match="does not parse"):
        read_liberty(CASES / "garbled.lib")


def test_short_table_row_fails():
    with pytest.raises(StudyError, match="values row 2 has 1 values, index_2 has 2 points"):
        read_liberty(CASES / "short_row.lib").cell("case_inv")


def test_missing_liberty_fails():
    with pytest.raises(StudyError, match="cannot be read"):
        read_liberty(CASES / "missing.lib")


def test_wrong_pin_name_fails(kit):
    wrong = Instance("sg13g2_a22oi_1", (("A", "A"), ("A2", "B"), ("B1", "P"), ("B2", "CI")), (("Y", "CO_N"),))
    with pytest.raises(StudyError, match="sg13g2_a22oi_1 has no input pin A"):
        timing(replaced("sg13g2_a22oi_1", wrong), kit, SLEW, LOAD)


def test_wrong_function_fails(kit):
    wrong = Instance("sg13g2_xnor2_1", (("A", "A"), ("B", "B")), (("Y", "P"),))
    with pytest.raises(StudyError, match="the composition gives S_N"):
        timing(replaced("sg13g2_xor2_1", wrong), kit, SLEW, LOAD)


def test_slew_thresholds_must_agree(small):
    with pytest.raises(StudyError, match="slew_lower_threshold_pct_rise is 20 .* but 10"):
        same_thresholds([small, read_liberty(CASES / "slew_10_90.lib")])


def test_a_to_s_n_path_by_hand(kit):
    # sg13g2_stdcell_typ_1p20V_25C.lib, sg13g2_xor2_1 pin X, related_pin A, when B:
    # cell_fall and fall_transition in row 0.6408 ns, columns 0.001 and 0.0234 pF
    xor_fall       = (0.154681, 0.345618)
    xor_transition = (0.0994565, 0.237757)

    # falling P drives fall_capacitance of sg13g2_xnor2_1 A and sg13g2_a22oi_1 B1
    load_p     = 0.0055886 + 0.00290071
    u          = (load_p - 0.001) / (0.0234 - 0.001)
    delay_xor  = xor_fall[0] + u * (xor_fall[1] - xor_fall[0])
    slew_p     = xor_transition[0] + u * (xor_transition[1] - xor_transition[0])
    assert 0.0966 < slew_p < 0.174

    # sg13g2_xnor2_1 pin Y, related_pin A, when !B: cell_rise in rows 0.0966 and 0.174 ns,
    # column 0.0648 pF
    xnor_rise  = (0.457737, 0.486359)
    t          = (slew_p - 0.0966) / (0.174 - 0.0966)
    delay_xnor = xnor_rise[0] + t * (xnor_rise[1] - xnor_rise[0])

    result = timing(KIT_COMPOSITION, kit, SLEW, LOAD)
    chosen = [path for path in result.paths
              if path.describe() == "A rise -> sg13g2_xor2_1 X fall -> sg13g2_xnor2_1 Y rise = S_N"
              and path.arcs() == "sg13g2_xor2_1 A->X when B, sg13g2_xnor2_1 A->Y when !B"]
    assert len(chosen) == 1
    assert chosen[0].stages[0].load == pytest.approx(load_p)
    assert chosen[0].delay == pytest.approx(delay_xor + delay_xnor, rel=0.01)


# ----------------------------------------------------------------------
# command
# ----------------------------------------------------------------------

def test_report_of_one_corner(tmp_path, capsys):
    target = tmp_path / "composition.json"
    assert main(["--corner", TYPICAL, "--json", str(target)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert all(re.fullmatch(r"\S+ += \S.*", line) for line in lines)
    values = dict(re.split(r" += ", line, maxsplit=1) for line in lines)
    assert values["grid.slew_ns"] == "0.6408" and values["grid.load_pf"] == "0.0648"
    assert values["area.composition_um2"] == "39.9168"
    for name in ("composition", "oxa_fa18a_1"):
        for label in ("worst", "S_N", "CO_N"):
            assert f"{TYPICAL}.{name}.{label}_path" in values
    data = json.loads(target.read_text())
    assert list(data["corners"]) == [TYPICAL]
    figures = data["corners"][TYPICAL]
    assert figures["ratio"]["delay"] == pytest.approx(figures["oxa_fa18a_1"]["worst"]["delay_ns"]
                                                      / figures["composition"]["worst"]["delay_ns"])


def test_slew_without_load_is_refused():
    with pytest.raises(SystemExit):
        main(["--slew", "0.6408"])


def test_grid_point_outside_fails_the_command(capsys):
    assert main(["--corner", TYPICAL, "--slew", "3", "--load", str(LOAD)]) == 1
    assert "outside the table" in capsys.readouterr().err
