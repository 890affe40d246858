# ----------------------------------------------------------------------
# test_composition.py  area and delay of the kit's full-adder composition
# ----------------------------------------------------------------------

import json
import re
from pathlib import Path

import pytest

from oxadderdeck.study import StudyError
from oxadderdeck.study.composition import (KIT_COMPOSITION, Composition, Instance, area, grid_point,
                                           full_adders, kit_lef, kit_liberty, library_composition, main, net_load,
                                           paths, read_liberty, same_thresholds, structural_paths,
                                           timing, worst)

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "composition"
TYPICAL = "typ_1p20V_25C"
SLEW    = 0.6408
LOAD    = 0.0648

# W2: B rise through the xor2 and the a22oi arc gated by A2 low, where A2 is B itself
IMPOSSIBLE = ("B rise -> sg13g2_xor2_1 X fall -> sg13g2_a22oi_1 Y rise = CO_N",
              "sg13g2_xor2_1 B->X when A, sg13g2_a22oi_1 B1->Y when (A1 * !A2)")


@pytest.fixture(scope="module")
def kit():
    return read_liberty(kit_liberty(TYPICAL))


@pytest.fixture(scope="module")
def small():
    return read_liberty(CASES / "case_small.lib")


@pytest.fixture(scope="module")
def made_up():
    return read_liberty(CASES / "case_paths.lib")


def arc_of(cell, related, when):
    found = [arc for arc in cell.arcs if arc.related == related and arc.when == when]
    assert len(found) == 1
    return found[0]


def replaced(cell, instance):
    instances = tuple(instance if i.cell == cell else i for i in KIT_COMPOSITION.instances)
    return Composition("composition", instances, KIT_COMPOSITION.functions)


def single(cell, function="A^B", output="Y"):
    return Composition(cell, (Instance(cell, (("A", "A"), ("B", "B")), (("Y", output),)),),
                       ((output, function),))


def cells_of(composition, library):
    return {i.cell: library.cell(i.cell) for i in composition.instances}


def named(path):
    return path.describe(), path.arcs()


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


def test_inner_slew_past_the_table_fails(small):
    chain = Composition("chain", (Instance("case_inv", (("A", "A"),), (("Y", "P"),)),
                                  Instance("case_inv", (("A", "P"),), (("Y", "S_N"),))), (("S_N", "A"),))
    cells = {"case_inv": small.cell("case_inv")}
    with pytest.raises(StudyError, match=r"A rise -> case_inv Y fall -> case_inv Y rise: .*"
                                         r"input slew \(ns\) 0\.9 is outside"):
        paths(chain, cells, 0.3, 0.03)


@pytest.mark.parametrize("slew, load", [(2.5074 * 1.001, LOAD), (SLEW, 0.3 * 1.001)])
def test_kit_grid_point_outside_fails(kit, slew, load):
    with pytest.raises(StudyError, match="outside the table"):
        timing(KIT_COMPOSITION, kit, slew, load)


def test_reader_failure_is_a_study_error():
    with pytest.raises(StudyError, match="values row 2 has 1 values, index_2 has 2 points"):
        read_liberty(CASES / "short_row.lib").cell("case_inv")
    with pytest.raises(StudyError, match="does not parse"):
        read_liberty(CASES / "garbled.lib")
    with pytest.raises(StudyError, match="cannot be read"):
        read_liberty(CASES / "missing.lib")


# ----------------------------------------------------------------------
# arcs, loads and the worst path
# ----------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["case_xor_slow_first", "case_xor_slow_last"])
def test_worst_conditional_arc_in_either_order(small, cell):
    composition = single(cell)
    found = paths(composition, cells_of(composition, small), 0.5, 0.03)
    longest = worst(found)
    assert longest.delay == pytest.approx(0.5)
    assert named(longest) == (f"A rise -> {cell} Y rise = Y", f"{cell} A->Y when !B")
    assert longest.held == (("B", 0),)
    assert sorted(round(path.delay, 6) for path in found) == [0.05, 0.06, 0.07, 0.08, 0.2, 0.3, 0.4, 0.5]


def test_arc_without_when_only_on_request(small):
    composition = single("case_xor_slow_first")
    found = paths(composition, cells_of(composition, small), 0.5, 0.03, default_arcs=True)
    assert worst(found).delay == pytest.approx(0.9)
    assert worst(found).arcs() == "case_xor_slow_first A->Y without when"


def test_net_load_takes_the_capacitance_of_the_edge(small):
    cell = "case_xor_slow_first"
    cells = {cell: small.cell(cell)}
    inner = (Instance(cell, (("A", "A"), ("B", "P")), (("Y", "S_N"),)),)
    assert net_load("P", "rise", inner, cells, 0.03, ("S_N",)) == pytest.approx(0.003)
    assert net_load("P", "fall", inner, cells, 0.03, ("S_N",)) == pytest.approx(0.001)
    at_output = (Instance(cell, (("A", "A"), ("B", "S_N")), (("Y", "CO_N"),)),)
    assert net_load("S_N", "rise", at_output, cells, 0.03, ("S_N", "CO_N")) == pytest.approx(0.033)
    assert cells[cell].capacitance["B"]["source"] == "rise_capacitance and fall_capacitance"
    assert cells[cell].capacitance["A"]["source"] == "capacitance"


# ----------------------------------------------------------------------
# sensitisation
# ----------------------------------------------------------------------

# P = A^B through case_xor2 (A arcs 0.1 ns, B arcs 0.3 ns), then Y = P&B through case_and2
# (pin A when B: rise 0.3, fall 0.9 ns; pin B when A: 0.2 ns), so Y = !A&B.
W2_CASE = Composition("case_w2", (Instance("case_xor2", (("A", "A"), ("B", "B")), (("Y", "P"),)),
                                  Instance("case_and2", (("A", "P"), ("B", "B")), (("Y", "Y"),))),
                      (("Y", "!A&B"),))


def test_old_method_picks_a_path_the_new_one_refuses(made_up):
    cells = cells_of(W2_CASE, made_up)
    old = worst(structural_paths(W2_CASE, cells, 0.5, 0.03))
    new = worst(paths(W2_CASE, cells, 0.5, 0.03))

    # B rise with A = 1 keeps Y at 0, and B fall (A = 0) has already set pin B of case_and2 low
    # when P falls, so pin A's when B cannot hold
    assert old.delay == pytest.approx(1.2)
    assert named(old) == ("B rise -> case_xor2 Y fall -> case_and2 Y fall = Y",
                          "case_xor2 B->Y when A, case_and2 A->Y when B")
    assert new.delay == pytest.approx(1.0)
    assert named(new) == ("A rise -> case_xor2 Y fall -> case_and2 Y fall = Y",
                          "case_xor2 A->Y when B, case_and2 A->Y when B")
    assert new.held == (("B", 1),)
    found = paths(W2_CASE, cells, 0.5, 0.03)
    assert not [path for path in found if path.source == "B" and len(path.stages) == 2
                and path.stages[1].edge_out == "fall"]


def test_side_pin_takes_its_level_by_arrival(made_up):
    cells = cells_of(W2_CASE, made_up)
    found = {(named(path), path.held) for path in paths(W2_CASE, cells, 0.5, 0.03)}

    # B rises before P: pin B of case_and2 is already high when P rises
    assert (("B rise -> case_xor2 Y rise -> case_and2 Y rise = Y",
             "case_xor2 B->Y when !A, case_and2 A->Y when B"), (("A", 0),)) in found
    # P falls after B: pin A of case_and2 is still high when B falls
    assert (("B fall -> case_and2 Y fall = Y", "case_and2 B->Y when A"), (("A", 0),)) in found
    assert len(found) == 4


def test_side_pin_on_the_same_net_takes_either_level(made_up):
    # both pins of case_and2 on A switch together, so each pin's when can hold
    composition = Composition("case_tied", (Instance("case_and2", (("A", "A"), ("B", "A")), (("Y", "Y"),)),),
                              (("Y", "A"),))
    found = paths(composition, cells_of(composition, made_up), 0.5, 0.03)
    assert sorted((path.describe(), path.arcs(), round(path.delay, 6)) for path in found) == [
        ("A fall -> case_and2 Y fall = Y", "case_and2 A->Y when B", 0.9),
        ("A fall -> case_and2 Y fall = Y", "case_and2 B->Y when A", 0.2),
        ("A rise -> case_and2 Y rise = Y", "case_and2 A->Y when B", 0.3),
        ("A rise -> case_and2 Y rise = Y", "case_and2 B->Y when A", 0.2)]


def test_both_methods_agree_where_every_path_can_occur(small):
    composition = single("case_xor_slow_last")
    cells = cells_of(composition, small)
    old = worst(structural_paths(composition, cells, 0.5, 0.03))
    new = worst(paths(composition, cells, 0.5, 0.03))
    assert named(old) == named(new) == ("A rise -> case_xor_slow_last Y rise = Y",
                                        "case_xor_slow_last A->Y when !B")
    assert old.delay == new.delay == pytest.approx(0.5)


def test_garbled_when_fails(made_up):
    with pytest.raises(StudyError, match=r"case_xor_garbled pin Y timing group 1: when '!B &' is not "
                                         r"understood"):
        made_up.cell("case_xor_garbled")
    with pytest.raises(StudyError, match="when '!C' names C, which is not an input pin"):
        made_up.cell("case_xor_other_pin")


def test_missing_when_fails(made_up):
    # case_xor_half has A->Y when !B only, and no group without when
    composition = single("case_xor_half")
    with pytest.raises(StudyError, match=r"A rise with B = 1: Y goes fall at case_xor_half Y, but no "
                                         r"timing group"):
        paths(composition, cells_of(composition, made_up), 0.5, 0.03)


def test_sense_against_the_function_fails(made_up):
    composition = single("case_xor_sense")
    with pytest.raises(StudyError, match=r"case_xor_sense A->Y when !B is negative_unate, but its "
                                         r"function makes Y rise as A goes rise with B = 0"):
        paths(composition, cells_of(composition, made_up), 0.5, 0.03)


# ----------------------------------------------------------------------
# library cells
# ----------------------------------------------------------------------

def test_outputs_come_from_the_cell_settings(made_up):
    composition = library_composition("case_maj", CASES / "cells")
    assert composition.outputs == ("CO",)
    result = timing(composition, made_up, 0.5, 0.03)
    assert list(result.outputs) == ["CO"]
    assert named(result.worst) == ("CI fall -> case_maj CO fall = CO", "case_maj CI->CO when !A&B")
    assert result.worst.delay == pytest.approx(0.34)
    assert len(result.paths) == 12

    own = library_composition("oxa_fa18a_1")
    assert own.outputs == ("S_N", "CO_N")


def test_settings_without_a_function_of_each_output_fail():
    with pytest.raises(StudyError, match="outputs \\['S', 'CO'\\] and the pins of \\[function\\]"):
        library_composition("case_mismatch", CASES / "cells")
    with pytest.raises(StudyError, match="nokit_fa: settings not found"):
        library_composition("nokit_fa", CASES / "cells")


def test_settings_function_against_the_liberty_fails(made_up):
    composition = Composition("case_maj", library_composition("case_maj", CASES / "cells").instances,
                              (("CO", "A&B&CI"),))
    with pytest.raises(StudyError, match="the composition gives CO = 1 at A = 0, B = 1, CI = 1"):
        timing(composition, made_up, 0.5, 0.03)


# ----------------------------------------------------------------------
# the kit composition
# ----------------------------------------------------------------------

def test_area_sum_of_the_lef_sizes():
    cells, total = area(KIT_COMPOSITION.instances, kit_lef())
    assert cells == {"sg13g2_xor2_1": 14.5152, "sg13g2_xnor2_1": 14.5152, "sg13g2_a22oi_1": 10.8864}
    assert total == pytest.approx(39.92, abs=0.005)


def test_made_up_cell_fails(kit):
    composition = replaced("sg13g2_xor2_1", Instance("nokit_xor2_1", (("A", "A"), ("B", "B")), (("X", "P"),)))
    with pytest.raises(StudyError, match="cell nokit_xor2_1 is not in Liberty"):
        timing(composition, kit, SLEW, LOAD)
    with pytest.raises(StudyError, match="nokit_xor2_1: no MACRO"):
        area(composition.instances, kit_lef())


def test_liberty_without_a22oi_fails():
    with pytest.raises(StudyError, match="cell sg13g2_a22oi_1 is not in Liberty"):
        timing(KIT_COMPOSITION, read_liberty(CASES / "no_a22oi.lib"), 0.5, 0.03)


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
              if named(path) == ("A rise -> sg13g2_xor2_1 X fall -> sg13g2_xnor2_1 Y rise = S_N",
                                 "sg13g2_xor2_1 A->X when B, sg13g2_xnor2_1 A->Y when !B")]
    assert len(chosen) == 1
    assert chosen[0].held == (("B", 1), ("CI", 0))
    assert chosen[0].stages[0].load == pytest.approx(load_p)
    assert chosen[0].delay == pytest.approx(delay_xor + delay_xnor, rel=0.01)


def test_kit_worst_is_a_path_that_occurs(kit):
    result = timing(KIT_COMPOSITION, kit, SLEW, LOAD)
    assert named(result.structural) == IMPOSSIBLE
    assert IMPOSSIBLE not in {named(path) for path in result.paths}
    assert named(result.worst) == ("B rise -> sg13g2_xor2_1 X fall -> sg13g2_xnor2_1 Y rise = S_N",
                                   "sg13g2_xor2_1 B->X when A, sg13g2_xnor2_1 A->Y when !B")
    assert result.worst.held == (("A", 1), ("CI", 0))
    assert result.worst.delay == pytest.approx(0.7017, abs=5e-5)
    assert result.worst.delay < result.structural.delay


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
    for name, outputs in (("composition", ("S_N", "CO_N")), ("oxa_fa18a_1", ("S_N", "CO_N"))):
        for label in ("worst",) + outputs:
            assert f"{TYPICAL}.{name}.{label}_path" in values
            assert f"{TYPICAL}.{name}.{label}_held" in values
    assert values[f"{TYPICAL}.composition.worst_ns"] == "0.7017"
    data = json.loads(target.read_text())
    assert list(data["corners"]) == [TYPICAL]
    figures = data["corners"][TYPICAL]
    own, kit = figures["cells"]["oxa_fa18a_1"], figures["composition"]
    ratio = own["worst"]["delay_ns"] / kit["worst"]["delay_ns"]
    assert figures["ratio"]["oxa_fa18a_1"] == pytest.approx(ratio)


def test_made_up_library_cell_fails_the_command(capsys):
    assert main(["--corner", TYPICAL, "--cell", "nokit_fa"]) == 1
    assert "nokit_fa: settings not found" in capsys.readouterr().err


def test_slew_without_load_is_refused():
    with pytest.raises(SystemExit):
        main(["--slew", "0.6408"])


def test_grid_point_outside_fails_the_command(capsys):
    assert main(["--corner", TYPICAL, "--slew", "3", "--load", str(LOAD)]) == 1
    assert "outside the table" in capsys.readouterr().err


def test_only_full_adders_are_timed_by_default():
    cells = ["case_xor", "case_maj", "case_mismatch"]
    assert full_adders(cells, CASES / "cells") == ["case_maj", "case_mismatch"]
    assert full_adders(list(reversed(cells)), CASES / "cells") == ["case_mismatch", "case_maj"]
    assert full_adders(["oxa_fa18a_1", "oxa_xor2_1"]) == ["oxa_fa18a_1"]


def test_full_adders_refuse_a_garbled_or_missing_function():
    with pytest.raises(StudyError, match="case_garbled.toml: function 'A\\^B%CI'"):
        full_adders(["case_garbled"], CASES / "cells")
    with pytest.raises(StudyError, match="nokit_fa: settings not found"):
        full_adders(["nokit_fa"], CASES / "cells")
