# ----------------------------------------------------------------------
# test_liberty_reader.py  Liberty files and lookup tables
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from oxadderdeck.liberty_reader import LibertyError, read_library, table_of, templates_of

CASE = Path(__file__).resolve().parent / "cases" / "liberty_reader" / "case_tables.lib"

# case_inv cell_rise, rows slew 0.1 0.3 0.7 ns, columns load 0.01 0.03 0.05 pF:
#   1.0  2.0  1.5
#   3.0  5.0  4.0
#   2.0  4.5  6.0


def timing_of(path):
    top = read_library(path)
    pin = [group for group in top.get_groups("cell")[0].get_groups("pin") if group.args == ["Y"]][0]
    return pin.get_groups("timing")[0], templates_of(top, "case")


def table(key, path=CASE):
    timing, templates = timing_of(path)
    return table_of(timing, key, templates, "case_inv A->Y")


def power_table(key, path=CASE):
    top = read_library(path)
    pin = [group for group in top.get_groups("cell")[0].get_groups("pin") if group.args == ["Y"]][0]
    return table_of(pin.get_groups("internal_power")[0], key, templates_of(top, "case"), "case_inv A->Y")


def variant(tmp_path, old, new, count=1):
    text = CASE.read_text()
    assert text.count(old) >= count
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new, count))
    return path


# ----------------------------------------------------------------------
# reading and interpolation
# ----------------------------------------------------------------------

def test_index_points_give_the_table_values():
    rise = table("cell_rise")
    assert rise.at(0.1, 0.01) == 1.0
    assert rise.at(0.3, 0.03) == 5.0
    assert rise.at(0.7, 0.05) == 6.0
    assert rise.at(0.7, 0.01) == 2.0


def test_index_of_the_table_before_the_template():
    fall = table("cell_fall")
    assert (fall.index_1, fall.index_2) == ((0.2, 0.4, 0.8), (0.02, 0.04, 0.06))
    assert table("cell_rise").index_1 == (0.1, 0.3, 0.7)


def test_interpolation_between_rising_and_falling_neighbours():
    rise = table("cell_rise")
    assert rise.at(0.15, 0.01) == pytest.approx(1.0 + 0.25 * (3.0 - 1.0))
    assert rise.at(0.6, 0.01) == pytest.approx(3.0 + 0.75 * (2.0 - 3.0))
    assert rise.at(0.1, 0.045) == pytest.approx(2.0 + 0.75 * (1.5 - 2.0))


def test_bilinear_inside_one_square():
    t, u = 0.25, 0.75
    by_hand = (1 - t) * (1 - u) * 1.0 + (1 - t) * u * 2.0 + t * (1 - u) * 3.0 + t * u * 5.0
    assert table("cell_rise").at(0.15, 0.025) == pytest.approx(by_hand)
    assert by_hand == pytest.approx(2.4375)


def test_middle_of_a_three_by_five_table():
    transition = table("rise_transition")
    assert transition.size == (3, 5)
    assert transition.middle() == 2.3


def test_power_table_through_its_power_template():
    rise = power_table("rise_power")
    assert (rise.index_1, rise.index_2) == ((0.1, 0.3, 0.7), (0.01, 0.03, 0.05))
    assert rise.middle() == 0.05


def test_unchanged_file_is_parsed_once(tmp_path):
    path = variant(tmp_path, "area : 1;", "area : 2;")
    assert read_library(path) is read_library(path)
    first = read_library(path)
    path.write_text(path.read_text().replace("area : 2;", "area : 3.5;"))
    assert read_library(path) is not first


# ----------------------------------------------------------------------
# failures
# ----------------------------------------------------------------------

@pytest.mark.parametrize("slew, load", [(0.7 * 1.001, 0.03), (0.1 * 0.999, 0.03),
                                        (0.3, 0.05 * 1.001), (0.3, 0.01 * 0.999)])
def test_point_just_past_the_index_fails(slew, load):
    with pytest.raises(LibertyError, match="case_inv A->Y, cell_rise: .* is outside the table"):
        table("cell_rise").at(slew, load)


def test_missing_table_fails():
    with pytest.raises(LibertyError, match="case_inv A->Y: no fall_transition"):
        table("fall_transition")


@pytest.mark.parametrize("old, new, words", [
    ('"3.0, 5.0, 4.0"', '"3.0, 5.3l3, 4.0"', r"cell_rise, values row 2: '5.3l3' is not a number"),
    ('"3.0, 5.0, 4.0"', '"3.0, 1e999, 4.0"', r"cell_rise, values row 2: '1e999' is not a finite number"),
    ('"3.0, 5.0, 4.0"', '"3.0, nan, 4.0"', r"cell_rise, values row 2: 'nan' is not a number"),
    ('"3.0, 5.0, 4.0"', '"3.0, 5.0"', r"cell_rise: values row 2 has 2 values, index_2 has 3 points"),
    ('"3.0, 5.0, 4.0"', '"3.0, 5.0, 4.0, 4.1"',
     r"cell_rise: values row 2 has 4 values, index_2 has 3 points"),
    ('"3.0, 5.0, 4.0", \\\n', '', r"cell_rise: values has 2 rows, index_1 has 3 points"),
    ('index_1 ("0.1, 0.3, 0.7")', 'index_1 ("0.1, 0.7, 0.3")',
     r"index_1 must hold two or more points that rise"),
    ('index_1 ("0.1, 0.3, 0.7")', 'index_1 ("0.1")', r"index_1 must hold two or more points that rise"),
    ('cell_rise (delay_3x3)', 'cell_rise (delay_4x4)', r"lu_table_template delay_4x4 is not in the library"),
    ('variable_1 : input_net_transition;', 'variable_1 : total_output_net_capacitance;',
     r"lu_table_template delay_3x3 has the variables"),
])
def test_garbled_table_fails(tmp_path, old, new, words):
    with pytest.raises(LibertyError, match=words):
        table("cell_rise", variant(tmp_path, old, new))


def test_table_on_the_other_kind_of_template_fails(tmp_path):
    with pytest.raises(LibertyError, match="fall_power: delay_3x3 is a lu_table_template, not a "
                                           "power_lut_template"):
        power_table("fall_power")
    with pytest.raises(LibertyError, match="cell_rise: energy_3x3 is a power_lut_template, not a "
                                           "lu_table_template"):
        table("cell_rise", variant(tmp_path, "cell_rise (delay_3x3)", "cell_rise (energy_3x3)"))


def test_power_template_with_delay_variables_fails(tmp_path):
    path = variant(tmp_path, "variable_1 : input_transition_time;", "variable_1 : input_net_transition;")
    with pytest.raises(LibertyError, match="rise_power: power_lut_template energy_3x3 has the variables"):
        power_table("rise_power", path)


def test_two_tables_of_one_kind_fail(tmp_path):
    path = variant(tmp_path, "        rise_transition (delay_3x5)", "        cell_rise (delay_3x5)")
    with pytest.raises(LibertyError, match="case_inv A->Y: 2 cell_rise"):
        table("cell_rise", path)


@pytest.mark.parametrize("old, new, words", [
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit '1ps', expected 1ns"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);",
     r"capacitive_load_unit .* expected \(1,pf\)"),
    ("direction : input;", "direction input;", "does not parse at line 30"),
])
def test_garbled_library_fails(tmp_path, old, new, words):
    with pytest.raises(LibertyError, match=words):
        read_library(variant(tmp_path, old, new))


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="missing.lib cannot be read"):
        read_library(tmp_path / "missing.lib")


def test_template_given_twice_fails(tmp_path):
    path = variant(tmp_path, "lu_table_template (delay_3x5)", "lu_table_template (delay_3x3)")
    with pytest.raises(LibertyError, match="lu_table_template delay_3x3 is given twice"):
        templates_of(read_library(path), "case")


def test_name_of_both_kinds_of_template_fails(tmp_path):
    path = variant(tmp_path, "power_lut_template (energy_3x3)", "power_lut_template (delay_3x3)")
    with pytest.raises(LibertyError, match="power_lut_template delay_3x3 is given twice"):
        templates_of(read_library(path), "case")
