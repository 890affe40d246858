# ----------------------------------------------------------------------
# test_characterise.py  measurements, runs and writer of the characteriser
# ----------------------------------------------------------------------

import itertools
import math
import shutil
from pathlib import Path

import pytest

from oxadderdeck.characterise import CharacteriseError
from oxadderdeck.characterise.bench import Point, Run, check_log, deck, execute
from oxadderdeck.characterise.config import (CellSpec, Corner, cell_spec, read_corners,
                                             read_settings)
from oxadderdeck.characterise.liberty import library_text, number
from oxadderdeck.characterise.logic import arcs_of, parse_function, when_text
from oxadderdeck.characterise.measure import (ArcTables, CellResult, arc_runs, arc_tables,
                                              capacitance_figure, saved_vectors,
                                              capacitance_points, edge_figures, entry_sequence,
                                              measure_leakage, pin_capacitance)
from oxadderdeck.characterise.run import main, middle_figures
from oxadderdeck.characterise.stepcheck import compare, figure_key, merge_figures
from oxadderdeck.characterise.waveform import read_wrdata

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "characterise"
SETTINGS = read_settings()
TYPICAL  = Corner("typ_1p20V_25C", "tt", 1.2, 25)


def spec(inputs, functions, netlist=Path("missing.spice"), name="case_cell"):
    outputs = tuple(functions)
    return CellSpec(name, netlist, (*inputs, *outputs, "VDD", "VSS"), tuple(inputs), outputs,
                    {o: parse_function(f) for o, f in functions.items()}, dict(functions), 1.0)


INVERTER = spec(["A"], {"Y": "!A"})


# ----------------------------------------------------------------------
# crossings, delay and slew on saved waveforms
# ----------------------------------------------------------------------

def edge_point(marker=1.5e-9):
    return Point("s0l0r", {}, {"Y": 1e-15, "Z": 1e-15}, meta={"rising": True, "lead": 0.1e-9},
                 marker=marker)


def test_delay_and_slew_against_the_hand_calculation():
    waves = read_wrdata(CASES / "edge_cross.txt", "case")
    figures = edge_figures(waves, INVERTER, TYPICAL, SETTINGS, "A", edge_point(), {"Y": True}, "case")
    # 50% of the input at 115.5 ps; the output is 1 - exp(-(t - 200 ps) / 100 ps)
    assert figures["Y"]["delay"] == pytest.approx(0.2 + 0.1 * math.log(2) - 0.1155, rel=1e-3)
    assert figures["Y"]["slew"] == pytest.approx(0.1 * math.log(4), rel=1e-3)


def test_output_one_millivolt_short_of_the_threshold_gives_no_delay():
    waves = read_wrdata(CASES / "edge_short.txt", "case")
    assert max(waves["v(y)"]) == pytest.approx(0.599, abs=1e-6)
    with pytest.raises(CharacteriseError, match="does not rise through 0.6000 V"):
        waves.last_crossing("v(y)", 0.6, True, 0.0, waves.end, "case")
    with pytest.raises(CharacteriseError):
        edge_figures(waves, INVERTER, TYPICAL, SETTINGS, "A", edge_point(), {"Y": True}, "case")


def test_delay_is_taken_from_the_last_crossing_of_a_glitching_output():
    waves = read_wrdata(CASES / "edge_glitch.txt", "case")
    figures = edge_figures(waves, INVERTER, TYPICAL, SETTINGS, "A", edge_point(), {"Y": True}, "case")
    # the final rise passes 50% at 0.4 ns + 0.3 / 0.8 * 0.4 ns = 0.55 ns
    assert figures["Y"]["delay"] == pytest.approx(0.55 - 0.1155, rel=1e-3)


def test_internal_energy_against_the_hand_calculation():
    waves = read_wrdata(CASES / "edge_energy.txt", "case")
    cell = spec(["A"], {"Y": "A", "Z": "!A"})
    figures = edge_figures(waves, cell, TYPICAL, SETTINGS, "A", edge_point(20.1e-9),
                           {"Y": True, "Z": False}, "case")
    # 1.2 V * (10 uA * 1 ns + 1 uA * 19.9 ns) from VDD, less 1.2 uW * 20.9 ns of static power,
    # less 1 fF * 1.2 V * 1.2 V into Y, shared between Y and Z
    expected = (1.2 * (10e-6 * 1e-9 + 1e-6 * 19.9e-9) - 1.2e-6 * 20.9e-9 - 1e-15 * 1.44) / 2 / 1e-12
    assert figures["Y"]["energy"] == pytest.approx(expected, rel=1e-3)
    assert figures["Z"]["energy"] == figures["Y"]["energy"]
    assert expected == pytest.approx(0.00468, rel=1e-3)


def test_output_still_charging_at_the_end_adds_no_static_power():
    waves = read_wrdata(CASES / "edge_charging.txt", "case")
    point = Point("s0l4r", {}, {"Y": 0.3e-12}, meta={"rising": True, "lead": 0.1e-9}, marker=20.1e-9)
    figures = edge_figures(waves, INVERTER, TYPICAL, SETTINGS, "A", point, {"Y": True}, "case")
    # VDD gives the load's charge and 0.1 uA, so nothing is left; the current at the end would
    # have taken 1.12 uA * 20.9 ns * 1.2 V, 28 fJ, as static
    assert abs(figures["Y"]["energy"]) < 0.0005


def test_run_that_ends_inside_the_energy_window_fails():
    waves = read_wrdata(CASES / "edge_energy.txt", "case")
    cell = spec(["A"], {"Y": "A", "Z": "!A"})
    with pytest.raises(CharacteriseError, match="inside the energy window"):
        edge_figures(waves, cell, TYPICAL, SETTINGS, "A", edge_point(21.5e-9),
                     {"Y": True, "Z": False}, "case")


def test_truncated_or_short_output_names_the_cell_and_arc():
    where = "oxa_fa18a_1 typ_1p20V_25C A_B0_CI1 s0l0r"
    with pytest.raises(CharacteriseError, match=f"{where}: edge_truncated.txt line 401 cut short"):
        read_wrdata(CASES / "edge_truncated.txt", where)
    with pytest.raises(CharacteriseError, match=f"{where}: edge_early.txt ends at"):
        read_wrdata(CASES / "edge_early.txt", where, until=2e-9)
    with pytest.raises(CharacteriseError, match=f"{where}: no ngspice output"):
        read_wrdata(CASES / "absent.txt", where)


# ----------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------

def case_run(tmp_path, cell=INVERTER, name="A"):
    points = capacitance_points(cell, TYPICAL, SETTINGS, "A", {}, 1e-9)
    return Run(name, f"{cell.name} case", cell, TYPICAL, tmp_path / name, points,
               SETTINGS["timing"]["options"], ("v(a)", "i(vvdd)", "i(va)"))


def test_log_with_an_error_line_names_the_cell_and_arc(tmp_path):
    run = case_run(tmp_path, name="A_B0_CI1")
    text = (CASES / "error.log").read_text()
    with pytest.raises(CharacteriseError, match="case_cell typ_1p20V_25C A_B0_CI1: ngspice: Error"):
        check_log(run, text)


def test_log_that_stops_early_names_the_point(tmp_path):
    run = case_run(tmp_path, name="A_B0_CI1")
    with pytest.raises(CharacteriseError, match="A_B0_CI1: ngspice stopped before capf"):
        check_log(run, "point capr done\n")


def test_missing_extracted_netlist_names_the_cell(tmp_path):
    with pytest.raises(CharacteriseError, match="oxa_fa18a_1: extracted netlist not found"):
        cell_spec("oxa_fa18a_1", build=tmp_path)
    cell = spec(["A"], {"Y": "!A"}, netlist=tmp_path / "gone.spice")
    with pytest.raises(CharacteriseError, match="case_cell typ_1p20V_25C A: ngspice"):
        execute(case_run(tmp_path, cell))


def test_arc_runs_cover_every_side_state_edge_and_grid_point(tmp_path):
    cell = spec(["A", "B"], {"Y": "A^B", "Z": "A&B"})
    runs = arc_runs(cell, TYPICAL, SETTINGS, tmp_path)
    assert [run.name for run in runs] == ["A_B0", "A_B1", "B_A0", "B_A1"]
    labels = [point.label for point in runs[0].points]
    assert len(labels) == 25 * 2 + 2 and labels[:2] == ["s0l0r", "s0l0f"] and labels[-2:] == ["capr", "capf"]
    slowest = runs[1].points[-3]
    assert slowest.meta["slew"] == 4 and slowest.meta["load"] == 4
    assert slowest.loads == {"Y": pytest.approx(0.3e-12), "Z": pytest.approx(0.3e-12)}
    assert ("v(z)", "gt", pytest.approx(1.2 * 0.98)) in runs[1].points[0].until
    assert not any(vector == "v(z)" for vector, _, _ in runs[0].points[0].until)


def test_input_that_switches_no_output_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="A with B0 switches no output"):
        arc_runs(spec(["A", "B"], {"Y": "A&B"}), TYPICAL, SETTINGS, tmp_path)


# ----------------------------------------------------------------------
# pin capacitance against hand calculations
# ----------------------------------------------------------------------

def capacitance_of(tmp_path, netlist, window):
    cell = spec(["A"], {"Y": "A"}, netlist=CASES / netlist, name=Path(netlist).stem)
    points = capacitance_points(cell, TYPICAL, SETTINGS, "A", {}, window)
    run = Run(f"A_{window:.0e}", "capacitance case", cell, TYPICAL, tmp_path / f"{window:.0e}",
              points, SETTINGS["timing"]["options"], saved_vectors(cell, "A"))
    execute(run)
    values = []
    for point in points:
        waves = read_wrdata(run.folder / f"{point.label}.txt", "case", run.save, until=point.stop)
        values.append(capacitance_figure(waves, TYPICAL, "A", point, "case"))
    return values


def test_plain_capacitor_gives_its_value(tmp_path):
    for value, static in capacitance_of(tmp_path, "cap10f.spice", 5e-9):
        assert value == pytest.approx(0.010, rel=0.02)
        assert abs(static) < 1e-3


@pytest.mark.parametrize("window", [2e-9, 10e-9])
def test_capacitor_with_a_parallel_resistor_gives_the_capacitor(tmp_path, window):
    (rise, rise_static), (fall, fall_static) = capacitance_of(tmp_path, "cap10f_1meg.spice", window)
    assert rise == pytest.approx(0.010, rel=0.02)
    assert fall == pytest.approx(0.010, rel=0.02)
    # 1.2 V over 1 MOhm
    assert rise_static == pytest.approx(1.2, rel=0.01)
    assert abs(fall_static) < 1e-3


# ----------------------------------------------------------------------
# worst picks in both orders
# ----------------------------------------------------------------------

def capacitance_row(side, rise, fall, pin="A"):
    return (pin, side, {}, {}, {"rise": rise, "fall": fall,
                                "rise_static_ua": 0.0, "fall_static_ua": 0.0})


def test_worst_side_state_in_both_orders():
    cell = spec(["A", "B"], {"Y": "A^B"})
    low, high = capacitance_row((("B", 0),), 0.004, 0.007), capacitance_row((("B", 1),), 0.006, 0.003)
    other = capacitance_row((("A", 0),), 0.001, 0.001, pin="B")
    for rows in ([low, high, other], [high, low, other]):
        chosen, _ = pin_capacitance(cell, rows)
        assert chosen["A"]["rise"] == 0.006 and chosen["A"]["side_rise"] == "B1"
        assert chosen["A"]["fall"] == 0.007 and chosen["A"]["side_fall"] == "B0"
        assert chosen["A"]["both"] == 0.007


def leakage_run():
    cell = spec(["A", "B"], {"Y": "A&B"})
    walk = [0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0]
    point = Point("sequence", {}, {}, stop=len(walk) * 20e-9,
                  meta={"sequence": walk, "hold": 20e-9})
    ops = [Point(f"dc{a}{b}", {"A": a, "B": b}, {}) for a, b in itertools.product((0, 1), repeat=2)]
    run = Run("leakage", "case", cell, TYPICAL, Path("unset"), [point, *ops], {},
              ("i(vvdd)", "i(va)", "i(vb)", "v(a)", "v(b)"))
    return run, walk


@pytest.mark.parametrize("case, worst", [("sequence_rising.txt", "10"), ("sequence_falling.txt", "00")])
def test_worst_predecessor_of_a_leakage_state_in_both_orders(tmp_path, case, worst):
    run, walk = leakage_run()
    run.folder = tmp_path
    shutil.copy(CASES / case, tmp_path / "sequence.txt")
    log = "".join(f"op dc{state} -1e-9 0 0\n" for state in ("00", "01", "10", "11"))
    leakage = measure_leakage(run, log)
    assert walk == entry_sequence(4)
    assert leakage["11"]["from"] == worst
    assert sorted(leakage["11"]["all_from"]) == ["00", "01", "10"]
    # read 20 ns after entry: vector 11 (rising) or 5 (falling) draws 1.2 or 0.8 uA then
    supply = {"10": 1.2, "00": 0.8}[worst] * 1.2e6
    assert leakage["11"]["supply_pw"] == pytest.approx(supply)
    # a high A draws 0.2 uA from its driver at 1.2 V
    assert leakage["11"]["inputs_pw"] == pytest.approx(0.24e6)
    assert leakage["11"]["power_pw"] == pytest.approx(supply + 0.24e6)
    assert leakage["01"]["inputs_pw"] == 0
    assert leakage["11"]["dc_power_pw"] == pytest.approx(1.2e-9 * 1e12)


def test_leakage_refuses_a_missing_operating_point(tmp_path):
    run, _ = leakage_run()
    run.folder = tmp_path
    shutil.copy(CASES / "sequence_rising.txt", tmp_path / "sequence.txt")
    with pytest.raises(CharacteriseError, match="no operating point dc11"):
        measure_leakage(run, "op dc00 0 0 0\nop dc01 0 0 0\nop dc10 0 0 0\n")


def test_middle_figures_pick_the_worst_in_both_orders():
    arcs = arcs_of(("A", "B"), {"Y": parse_function("A^B")})
    tables = []
    for k, arc in enumerate(arcs):
        grid = [[0.1 + k] * 5 for _ in range(5)]
        tables.append(ArcTables(arc, {name: grid for name in
                                      ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}))
    for order in (tables, tables[::-1]):
        result = CellResult(INVERTER, TYPICAL, order, {}, {}, {})
        figures = middle_figures(result, SETTINGS)
        assert figures["worst_delay_ns"] == pytest.approx(0.1 + len(arcs) - 1)
        assert figures["worst_delay_arc"].startswith(f"{arcs[-1].pin}->Y")


def test_step_comparison_flags_just_past_the_tolerance():
    coarse = {("r", "p", "Y"): {"delay": 1.0101}, ("r", "q", "Y"): {"delay": 1.0099}}
    fine = {("r", "p", "Y"): {"delay": 1.0}, ("r", "q", "Y"): {"delay": 1.0}}
    for first, second in ((coarse, fine), (dict(reversed(coarse.items())), fine)):
        rows, failed = compare(first, second, 1.0)
        assert rows[0][0] == ("r", "p", "Y") and [row[0] for row in failed] == [("r", "p", "Y")]
    with pytest.raises(CharacteriseError, match="different edges"):
        compare(coarse, {("r", "p", "Y"): {"delay": 1.0}}, 1.0)


def test_negative_unate_tables_take_the_opposite_input_edge():
    cell = spec(["A"], {"Y": "!A"})
    grid = {(i, j): {"rise": {"Y": {"delay": 1 + i + j / 10, "slew": 2.0, "energy": 3.0}},
                     "fall": {"Y": {"delay": 5 + i + j / 10, "slew": 6.0, "energy": 7.0}}}
            for i in range(5) for j in range(5)}
    measured = [("A", (), {"Y": False}, grid, {})]
    (entry,) = arc_tables(cell, TYPICAL, SETTINGS, measured)
    assert entry.arc.sense == "negative_unate"
    assert entry.tables["cell_rise"][1][2] == pytest.approx(5 + 1 + 0.2)
    assert entry.tables["cell_fall"][1][2] == pytest.approx(1 + 1 + 0.2)
    assert entry.tables["rise_transition"][0][0] == 6.0 and entry.tables["fall_power"][4][4] == 3.0


def test_deck_stops_when_every_condition_holds(tmp_path):
    run = arc_runs(spec(["A"], {"Y": "!A"}), TYPICAL, SETTINGS, tmp_path)[0]
    text = deck(run)
    stops = [line for line in text.splitlines() if line.startswith("stop ")]
    assert len(stops) == 50
    assert stops[0] == ("stop when v(a) gt 1.176 when v(a) lt 1.224 when v(y) gt -0.024 "
                        "when v(y) lt 0.024 when v(marker) gt 0.5")
    assert ".option chgtol=1e-16 method=gear trtol=0.15" in text
    assert "alter @vmarker[pwl] = [ 0 0 2.01e-08 0 2.02e-08 1 ]" in text
    lines = text.splitlines()
    first = lines.index("wrdata s0l0r.txt v(a) v(y) i(vvdd) i(va) v(qc_vvdd) v(qc_va) @cl_y[i]")
    assert "hq_vvdd q_vvdd 0 vvdd 1" in lines and "aq_va q_va qc_va charge" in lines
    assert lines[first - 2].startswith("stop ") and lines[first + 1] == "delete all"


# ----------------------------------------------------------------------
# functions, arcs and sequences
# ----------------------------------------------------------------------

def test_full_adder_arcs_and_senses():
    functions = {"S_N": parse_function("!(A^B^CI)"), "CO_N": parse_function("!((A&B)|(A&CI)|(B&CI))")}
    arcs = arcs_of(("A", "B", "CI"), functions)
    assert len([a for a in arcs if a.output == "S_N"]) == 12
    carry = [a for a in arcs if a.output == "CO_N"]
    assert len(carry) == 6 and {a.sense for a in carry} == {"negative_unate"}
    assert all(dict(a.side)["B" if a.pin != "B" else "A"] != dict(a.side)["CI" if a.pin != "CI" else "A"]
               for a in carry)
    first = next(a for a in arcs if a.output == "S_N" and a.pin == "A" and a.when == "!B&!CI")
    assert first.sense == "negative_unate" and first.sdf_cond == "(B == 1'b0 && CI == 1'b0)"


def test_when_text_of_a_state():
    assert when_text((("A", 1), ("B", 0), ("CI", 1))) == "A&!B&CI"


@pytest.mark.parametrize("text, words", [("A B", "juxtaposition"), ("(A", "unclosed"), ("", "empty"),
                                         ("A$", "'\\$' at position 1")])
def test_garbled_function_fails(text, words):
    with pytest.raises(CharacteriseError, match=words):
        parse_function(text)


def test_function_naming_no_input_fails():
    with pytest.raises(CharacteriseError, match="which are no inputs"):
        arcs_of(("A",), {"Y": parse_function("A&B")})


@pytest.mark.parametrize("count", [2, 4, 8])
def test_entry_sequence_takes_every_ordered_pair_once(count):
    walk = entry_sequence(count)
    pairs = list(zip(walk, walk[1:]))
    assert len(walk) == count * (count - 1) + 1 and walk[0] == walk[-1] == 0
    assert sorted(pairs) == sorted((a, b) for a in range(count) for b in range(count) if a != b)


# ----------------------------------------------------------------------
# Liberty writer
# ----------------------------------------------------------------------

def liberty_cell(value=0.25):
    arcs = arcs_of(("A",), {"Y": parse_function("!A")})
    names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
    tables = {name: [[value + 10 * k + i + j / 10 for j in range(5)] for i in range(5)]
              for k, name in enumerate(names)}
    return CellResult(INVERTER, TYPICAL, [ArcTables(arcs[0], tables)],
                      {"A": {"both": 0.002, "rise": 0.002, "fall": 0.0015}}, {},
                      {"0": {"power_pw": 12.5}, "1": {"power_pw": 7.25}})


def test_liberty_text_is_identical_for_identical_input():
    first = library_text("oxa_case", TYPICAL, SETTINGS, [liberty_cell()], "test")
    second = library_text("oxa_case", TYPICAL, SETTINGS, [liberty_cell()], "test")
    assert first == second
    assert "cell_leakage_power : 9.875;" in first
    assert '      when : "!A";\n      value : 12.5;' in first
    assert '"0.25, 0.35, 0.45, 0.55, 0.65", \\' in first
    # each table under its own name: the rise_power rows start at 40.25, fall_power at 50.25
    rise = first.index("rise_power (energy_template_5x5)")
    fall = first.index("fall_power (energy_template_5x5)")
    assert first.index('"40.25, ', rise) < fall < first.index('"50.25, ', fall)


@pytest.mark.parametrize("value, text", [(0.1234567, "0.123457"), (-0.0, "0"), (1e-05, "1e-05"),
                                         (1234567.0, "1.23457e+06"), (-0.05, "-0.05"), (3, "3")])
def test_number_format(value, text):
    assert number(value) == text


@pytest.mark.parametrize("damage, words", [
    (lambda tables: tables["cell_rise"].pop(), "cell_rise is not a 5 by 5 table"),
    (lambda tables: tables["cell_fall"][2].append(1.0), "cell_fall is not a 5 by 5 table"),
    (lambda tables: tables["rise_power"][1].__setitem__(3, float("nan")), "rise_power: not a finite"),
    (lambda tables: tables.pop("fall_transition"), "no fall_transition table"),
])
def test_garbled_table_fails_with_the_cell_and_arc(damage, words):
    cell = liberty_cell()
    damage(cell.arcs[0].tables)
    with pytest.raises(CharacteriseError, match=f"case_cell A to Y when always: {words}"):
        library_text("oxa_case", TYPICAL, SETTINGS, [cell], "test")


# ----------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------

@pytest.mark.parametrize("old, new, words", [
    ("limit_ns    = 100", "limit_ns    = 0", "limit_ns must be a positive number"),
    ("slew_ns = [0.0186, 0.174,", "slew_ns = [0.174, 0.0186,", "must rise strictly"),
    ('options     = { method = "gear",', 'options     = { method = "gear; quit",', "table of ngspice"),
    ("[capacitance]", "[capacity]", "no \\[capacitance\\]"),
    ("slew_low_pct  = 20", "slew_low_pct  = 50", "thresholds must satisfy"),
    ("settled_pct = 2", "settled_pct = 20", "thresholds must satisfy"),
    ("divisor          = 25", "divisor          = 1", "divisor must be more than 1"),
    ("limit_ns    = 100", "limit_ns    = 20", "limit_ns must be more than"),
])
def test_garbled_settings_fail(tmp_path, old, new, words):
    text = (ROOT / "cells" / "characterise.toml").read_text()
    assert old in text
    (tmp_path / "settings.toml").write_text(text.replace(old, new))
    with pytest.raises(CharacteriseError, match=words):
        read_settings(tmp_path / "settings.toml")


def test_corners_come_from_the_sign_off_configuration():
    names = [corner.name for corner in read_corners()]
    assert names == ["typ_1p20V_25C", "slow_1p08V_125C"]


def test_cell_outside_the_library_is_refused(capsys):
    assert main(["oxa_nocell_1", "--build", "unused"]) == 1
    assert "['oxa_nocell_1'] are not cells of the library" in capsys.readouterr().err


def test_step_figures_of_two_cells_with_the_same_arc_names_stay_apart():
    from types import SimpleNamespace
    first  = SimpleNamespace(name="A_B1_CI0", cell=SimpleNamespace(name="oxa_fa9b_1"))
    second = SimpleNamespace(name="A_B1_CI0", cell=SimpleNamespace(name="oxa_fa13a_1"))
    measured = {}
    merge_figures(measured, {figure_key(first, "s0l0r", "S_N"): {"energy": 1.0}})
    merge_figures(measured, {figure_key(second, "s0l0r", "S_N"): {"energy": 2.0}})
    assert sorted(value["energy"] for value in measured.values()) == [1.0, 2.0]


def test_step_figures_measured_twice_fail():
    from types import SimpleNamespace
    run = SimpleNamespace(name="A_B1_CI0", cell=SimpleNamespace(name="oxa_fa9b_1"))
    measured = {figure_key(run, "s0l0r", "S_N"): {"energy": 1.0}}
    with pytest.raises(CharacteriseError, match="measured twice"):
        merge_figures(measured, {figure_key(run, "s0l0r", "S_N"): {"energy": 1.5}})
