# ----------------------------------------------------------------------
# test_levels.py  level bench, claims bench and their document
# ----------------------------------------------------------------------

import copy
import itertools
import json
from pathlib import Path

import pytest

from oxadderdeck.characterise import CharacteriseError
from oxadderdeck.decks import swing
from oxadderdeck.characterise.bench import Run, deck, execute_all, operating_levels
from oxadderdeck.characterise.config import CellSpec, Corner, read_settings
from oxadderdeck.characterise.logic import parse_function
from oxadderdeck.characterise.waveform import Waveforms
from oxadderdeck.study import StudyError
from oxadderdeck.study import levels_doc
from oxadderdeck.study.claimed import (Claim, Claims, check_nets, netlist_nets, read_bench_settings,
                                       read_claims)
from oxadderdeck.study.claims import agrees, compare, start_level, summary, vector_runs
from oxadderdeck.study.levels import (chosen_cells, measure_sequence, pick, readings, sequence_run,
                                      window_range, worst_levels)

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "levels"
CASE     = CASES / "case_pass.json"
TYPICAL  = Corner("typ_1p20V_25C", "tt", 1.2, 25)
SETTINGS = read_bench_settings()
OPTIONS  = read_settings()["timing"]["options"]

def case_spec(netlist=CASES / "case_pass.spice"):
    return CellSpec("case_pass", Path(netlist), ("A", "B", "X", "VDD", "VSS"), ("A", "B"), ("X",),
                    {"X": parse_function("!(A&B)")}, {"X": "!(A&B)"}, 1.0)


def adder_spec():
    functions = {"S_N": "!(A^B^CI)", "CO_N": "!((A&B)|(A&CI)|(B&CI))"}
    return CellSpec("case_adder", Path("missing.spice"), ("A", "B", "CI", "S_N", "CO_N", "VDD", "VSS"),
                    ("A", "B", "CI"), ("S_N", "CO_N"),
                    {name: parse_function(text) for name, text in functions.items()}, functions, 1.0)


def case_report(tmp_path, change=None, name="case.json"):
    """The hand-made claims of case_pass, changed by a function of the parsed report."""
    report = json.loads(CASE.read_text())
    if change:
        change(report)
    path = tmp_path / name
    path.write_text(json.dumps(report))
    return path


# ----------------------------------------------------------------------
# sequence
# ----------------------------------------------------------------------

def states_of(run, spec, corner):
    """The vector that each hold of the sequence's input waveforms sets, read at its end."""
    point = run.points[0]
    hold = point.meta["hold"]
    states = []
    for k in range(len(point.meta["sequence"])):
        t = (k + 1) * hold - 1e-12
        state = []
        for pin in spec.inputs:
            wave = point.inputs[pin]
            if isinstance(wave, (int, float)):
                level = wave
            else:
                level = [v for time, v in wave if time <= t][-1]
            state.append(int(level > corner.vdd / 2))
        states.append(tuple(state))
    return states


def adder_claims():
    vectors = {f"{k:03b}": {} for k in range(8)}
    return Claims("case_adder", Path("missing.spice"), ("A", "B", "CI"), ("S_N", "CO_N"), "pass",
                  ("S_N", "CO_N"), vectors, (), Path("case_adder.json"))


@pytest.mark.parametrize("spec, claims, count", [(adder_spec(), adder_claims(), 8),
                                                 (case_spec(), read_claims(CASE), 4)])
def test_sequence_enters_every_vector_from_each_other_once(tmp_path, spec, claims, count):
    run = sequence_run(spec, claims, TYPICAL, OPTIONS, SETTINGS["sequence"], tmp_path)
    states = states_of(run, spec, TYPICAL)
    assert len(states) == count * (count - 1) + 1
    assert states[0] == states[-1]
    pairs = list(zip(states, states[1:]))
    assert len(set(pairs)) == len(pairs)
    assert set(pairs) == {(a, b) for a in itertools.product((0, 1), repeat=len(spec.inputs))
                          for b in itertools.product((0, 1), repeat=len(spec.inputs)) if a != b}


def test_sequence_deck_saves_every_output_and_flagged_inner_net(tmp_path):
    run = sequence_run(case_spec(), read_claims(CASE), TYPICAL, OPTIONS, SETTINGS["sequence"], tmp_path)
    assert run.save == ("v(a)", "v(b)", "v(x)", "v(x1.n)")
    text = deck(run)
    assert "let dc_1 = v(x1.n)" in text
    assert ".ic" not in text


# ----------------------------------------------------------------------
# readings and the worst pick
# ----------------------------------------------------------------------

def rows_of(values, logical=1):
    return [{"net": "n", "logical": logical, "value": value, "far": value, "vector": f"v{i}",
             "from": f"p{i}"} for i, value in enumerate(values)]


@pytest.mark.parametrize("values, worst", [([0.9, 0.8], "v1"), ([0.8, 0.9], "v0")])
def test_worst_high_is_the_least_in_both_orders(values, worst):
    assert worst_levels(rows_of(values), ["n"])["n"]["high"]["vector"] == worst


@pytest.mark.parametrize("values, worst", [([0.1, 0.3], "v1"), ([0.3, 0.1], "v0")])
def test_worst_low_is_the_greatest_in_both_orders(values, worst):
    assert worst_levels(rows_of(values, 0), ["n"])["n"]["low"]["vector"] == worst


@pytest.mark.parametrize("values, farthest", [([1.2, 1.3], "v1"), ([1.3, 1.2], "v0")])
def test_greatest_one_is_picked_in_both_orders(values, farthest):
    assert worst_levels(rows_of(values), ["n"])["n"]["highest"]["vector"] == farthest


@pytest.mark.parametrize("values, farthest", [([0.0, -0.1], "v1"), ([-0.1, 0.0], "v0")])
def test_least_zero_is_picked_in_both_orders(values, farthest):
    assert worst_levels(rows_of(values, 0), ["n"])["n"]["lowest"]["vector"] == farthest


def test_equal_levels_keep_the_first_entry():
    assert pick(rows_of([0.8, 0.8]), lowest=True)["from"] == "p0"
    assert pick(rows_of([0.8, 0.8]), lowest=False)["from"] == "p0"


def test_net_without_a_reading_fails():
    with pytest.raises(StudyError, match="no reading"):
        worst_levels(rows_of([0.8]), ["n", "m"])


def test_net_never_at_one_level_has_no_worst_of_that_level():
    worst = worst_levels(rows_of([0.8, 0.9]), ["n"])["n"]
    assert worst["low"] is None and worst["lowest"] is None
    assert worst["highest"]["vector"] == "v1"


def flat_waves(levels, hold=20e-9, count=13, dip=None):
    """Waveforms of case_pass through its sequence, each net flat at its level of each vector,
    with an optional (net, vector index, time into the vector, value) point."""
    from oxadderdeck.characterise.measure import entry_sequence, state_of
    sequence = entry_sequence(4)[:count]
    time, columns = [], {name: [] for name in ("v(a)", "v(b)", "v(x)", "v(x1.n)")}
    for k, number in enumerate(sequence):
        state = state_of(("A", "B"), number)
        for offset in (0.5e-9, 10e-9, 18.9e-9, 19.5e-9, 20e-9):
            time.append(k * hold + offset)
            columns["v(a)"].append(1.2 * state["A"])
            columns["v(b)"].append(1.2 * state["B"])
            for name in ("v(x)", "v(x1.n)"):
                value = levels[name](state)
                if dip and dip[0] == name and dip[1] == k and dip[2] == offset:
                    value = dip[3]
                columns[name].append(value)
    return Waveforms(time, columns, "case"), sequence


LEVELS = {"v(x)": lambda s: 0.0 if s["A"] and s["B"] else 1.2,
          "v(x1.n)": lambda s: 0.8 if s["A"] and s["B"] else 0.0}


def test_level_is_the_worst_within_the_last_nanosecond():
    waves, sequence = flat_waves(LEVELS, dip=("v(x1.n)", 5, 19.5e-9, 0.7))
    claims = read_claims(CASE)
    rows = readings(waves, case_spec(), claims, TYPICAL, sequence, 20e-9, 1e-9)
    row = next(row for row in rows if row["net"] == "N" and row["value"] == pytest.approx(0.7))
    assert (row["vector"], row["from"]) == ("11", "00")
    worst = worst_levels(rows, ["X", "N"])
    assert worst["N"]["high"]["value"] == pytest.approx(0.7)
    assert worst["N"]["low"]["value"] == pytest.approx(0.0)


def test_level_before_the_last_nanosecond_is_not_read():
    waves, sequence = flat_waves(LEVELS, dip=("v(x1.n)", 5, 10e-9, 0.5))
    rows = readings(waves, case_spec(), read_claims(CASE), TYPICAL, sequence, 20e-9, 1e-9)
    assert min(row["value"] for row in rows if row["net"] == "N" and row["logical"]) == pytest.approx(0.8)


def test_input_off_its_rail_in_a_reading_window_fails():
    waves, sequence = flat_waves(LEVELS)
    waves.columns["v(a)"][-2] = 0.6
    with pytest.raises(StudyError, match="not at its rail"):
        readings(waves, case_spec(), read_claims(CASE), TYPICAL, sequence, 20e-9, 1e-9)


def test_window_range_takes_the_interpolated_ends():
    waves = Waveforms([0.0, 1.0, 2.0], {"v(n)": [0.0, 1.0, 0.0]}, "case")
    assert window_range(waves, "v(n)", 0.5, 0.75) == (pytest.approx(0.5), pytest.approx(0.75))
    assert window_range(waves, "v(n)", 0.5, 1.5) == (pytest.approx(0.5), pytest.approx(1.0))


# ----------------------------------------------------------------------
# claims: limits
# ----------------------------------------------------------------------

VDD = 1.2
MARGIN, STRONG = SETTINGS["claims"]["weak_margin_v"], SETTINGS["claims"]["strong_pct"]


@pytest.mark.parametrize("level, drops, inside, past", [
    ("1", 0, 1.14,  1.139),
    ("0", 0, 0.06,  0.061),
    ("1", 1, 0.949, 0.95),
    ("0", 1, 0.251, 0.25),
    ("1", 2, 0.949, 0.95),
    ("0", 2, 0.251, 0.25),
    ("1", 1, 0.601, 0.6),
    ("0", 1, 0.599, 0.6),
    ("1", 2, 0.601, 0.6),
    ("0", 2, 0.599, 0.6),
])
def test_reading_just_inside_agrees_and_just_past_misses(level, drops, inside, past):
    claim = Claim(level, drops)
    assert agrees(claim, inside, VDD, MARGIN, STRONG) is True
    assert agrees(claim, past, VDD, MARGIN, STRONG) is False


def test_summary_prints_a_weak_miss_with_both_of_its_limits():
    row = {"net": "N", "vector": "11", "claim": "weak 1", "reading": 1.25,
           "limit": [[">", 0.6], ["<", 0.95]], "own_rail_start": 0.85}
    report = {"cells": {"case": {"judged": 1, "agreements": 0, "misses": [row], "not_judged": 0}}}
    assert "limit > 0.600 V and < 0.950 V" in summary(report)


def test_limits_are_the_rules():
    assert (MARGIN, STRONG) == (0.25, 5)


@pytest.mark.parametrize("level", ["X", "Z", "both"])
def test_undetermined_claims_are_not_judged(level):
    assert agrees(Claim(level, None), 0.6, VDD, MARGIN, STRONG) is None


def test_start_is_the_opposite_rail_and_a_strong_net_may_start_at_its_own():
    assert start_level(Claim("1", 1), VDD) == 0.0
    assert start_level(Claim("0", 0), VDD) == VDD
    assert start_level(Claim("0", 0), VDD, strong_at_own_rail=True) == 0.0
    assert start_level(Claim("1", 1), VDD, strong_at_own_rail=True) == 0.0


def test_claims_deck_starts_every_claimed_net_at_the_opposite_rail(tmp_path):
    runs = vector_runs("case_pass", read_claims(CASE), case_spec(), TYPICAL, OPTIONS,
                       SETTINGS["claims"], tmp_path)
    assert [run.name for run in runs] == ["00", "01", "10", "11"]
    text = deck(runs[3])
    assert ".ic v(x)=1.2 v(x1.bn)=1.2 v(x1.n)=0" in text
    assert "alter @va[pwl] = [ 0 1.2 1 1.2 ]" in text


# ----------------------------------------------------------------------
# claims: reports and netlists that can't be read
# ----------------------------------------------------------------------

def test_hand_made_claims_are_read():
    claims = read_claims(CASE)
    assert claims.compared() == ("X", "BN", "N")
    assert claims.flagged_inner() == ("N",)
    assert claims.vectors["11"]["N"] == Claim("1", 1)


def test_missing_claims_fail(tmp_path):
    with pytest.raises(StudyError, match="no swing report"):
        read_claims(tmp_path / "none.json")


def test_garbled_claims_fail(tmp_path):
    path = tmp_path / "case.json"
    path.write_text(CASE.read_text()[:-20])
    with pytest.raises(StudyError, match="unreadable"):
        read_claims(path)


def drop_judged_net(report):
    del report["vectors"]["01"]["N"]


def weak_entry_off(report):
    report["weak"][0]["vectors"] = ["10"]


def unlisted_weak(report):
    report["weak"] = []


def bad_level(report):
    report["vectors"]["00"]["N"]["level"] = "H"


def floating_with_drops(report):
    report["vectors"]["00"]["N"] = {"level": "Z", "drops": 0}


def missing_vector(report):
    del report["vectors"]["10"]


@pytest.mark.parametrize("change, words", [
    (drop_judged_net,     "no claim of judged nets"),
    (weak_entry_off,      "not the vector's claim"),
    (unlisted_weak,       "not in the weak list"),
    (bad_level,           "has no level"),
    (floating_with_drops, "not null"),
    (missing_vector,      "not the 4 vectors"),
])
def test_inconsistent_claims_fail(tmp_path, change, words):
    with pytest.raises(StudyError, match=words):
        read_claims(case_report(tmp_path, change))


def test_net_not_in_the_netlist_fails(tmp_path):
    def rename(report):
        for nets in report["vectors"].values():
            nets["M"] = nets.pop("N")
        report["judged"] = ["BN", "M", "X"]
        report["weak"][0]["net"] = "M"
    claims = read_claims(case_report(tmp_path, rename))
    ports, nets = netlist_nets(claims.netlist, claims.cell)
    with pytest.raises(StudyError, match=r"nets \['M'\] are not in"):
        check_nets(claims, ports, nets)


def test_pins_other_than_the_netlists_fail(tmp_path):
    def rename(report):
        report["outputs"] = ["Y"]
    claims = read_claims(case_report(tmp_path, rename))
    ports, nets = netlist_nets(claims.netlist, claims.cell)
    with pytest.raises(StudyError, match="are not the pins"):
        check_nets(claims, ports, nets)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="netlist not found"):
        netlist_nets(tmp_path / "none.spice", "case_pass")


# ----------------------------------------------------------------------
# waveforms and logs that can't be read
# ----------------------------------------------------------------------

def written_runs(tmp_path, text=None):
    runs = vector_runs("case_pass", read_claims(CASE), case_spec(), TYPICAL, OPTIONS,
                       SETTINGS["claims"], tmp_path)
    header = " time " + " ".join(runs[0].save)
    for run in runs:
        run.folder.mkdir(parents=True)
        body = text or "\n".join(f" {t:.6e} 1.2 1.2 0.0" for t in (0.0, 1e-8, 2e-8))
        (run.folder / "settle.txt").write_text(header + "\n" + body + "\n")
    return runs


def test_readings_of_written_waveforms_are_judged(tmp_path):
    rows = compare("case_pass", read_claims(CASE), written_runs(tmp_path), SETTINGS["claims"])
    row = next(row for row in rows if (row["net"], row["vector"]) == ("X", "11"))
    assert (row["reading"], row["agrees"]) == (1.2, False)
    assert row["excursion"]["greatest"] == 1.2


def test_missing_waveform_fails(tmp_path):
    runs = written_runs(tmp_path)
    (runs[2].folder / "settle.txt").unlink()
    with pytest.raises(CharacteriseError, match="no ngspice output"):
        compare("case_pass", read_claims(CASE), runs, SETTINGS["claims"])


@pytest.mark.parametrize("body, words", [
    (" 0.0 1.2 1.2 0.0\n 1e-8 1.2 nan 0.0\n 2e-8 1.2 1.2 0.0", "not finite"),
    (" 0.0 1.2 1.2 0.0\n 1e-8 1.2 1.2x 0.0\n 2e-8 1.2 1.2 0.0", "garbled"),
    (" 0.0 1.2 1.2 0.0\n 1e-8 1.2 1.2 0.0\n 1.5e-8 1.2 1.2 0.0", "before the run's end"),
    (" 0.0 1.2 1.2 0.0\n 1e-8 1.2 1.2\n 2e-8 1.2 1.2 0.0", "cut short"),
])
def test_garbled_waveform_fails(tmp_path, body, words):
    with pytest.raises(CharacteriseError, match=words):
        compare("case_pass", read_claims(CASE), written_runs(tmp_path, body), SETTINGS["claims"])


def test_missing_sequence_waveform_fails(tmp_path):
    run = sequence_run(case_spec(), read_claims(CASE), TYPICAL, OPTIONS, SETTINGS["sequence"], tmp_path)
    with pytest.raises(CharacteriseError, match="no ngspice output"):
        measure_sequence(run, "", read_claims(CASE), SETTINGS["sequence"])


def test_operating_levels_missing_or_garbled_fail(tmp_path):
    run = sequence_run(case_spec(), read_claims(CASE), TYPICAL, OPTIONS, SETTINGS["sequence"], tmp_path)
    good = "\n".join(f"dc {point.label} 1.2 0.8" for point in run.points[1:])
    assert operating_levels(run, good)["dc11"]["v(x1.n)"] == 0.8
    with pytest.raises(CharacteriseError, match="no levels of operating point dc11"):
        operating_levels(run, good.replace("dc dc11", "xx dc11"))
    with pytest.raises(CharacteriseError, match="garbled"):
        operating_levels(run, good.replace("dc dc11 1.2 0.8", "dc dc11 1.2 zero"))
    with pytest.raises(CharacteriseError, match="garbled"):
        operating_levels(run, good.replace("dc dc11 1.2 0.8", "dc dc11 1.2"))


# ----------------------------------------------------------------------
# hand-made claims against the swing deck
# ----------------------------------------------------------------------

def test_hand_made_claims_of_the_case_are_the_swing_decks(tmp_path):
    assert swing.main(["case_pass", "--extracted", str(CASES), "--cells", str(CASES / "cells"),
                       "--out", str(tmp_path)]) == swing.PASS
    report = json.loads((tmp_path / "case_pass.json").read_text())
    hand = json.loads(CASE.read_text())
    for key in ("inputs", "outputs", "judged", "weak", "leaking", "verdict", "findings"):
        assert report[key] == hand[key], key

    # the deck also gives the inputs' own levels, which the hand-made file leaves out
    for bits, nets in hand["vectors"].items():
        assert {net: report["vectors"][bits][net] for net in nets} == nets, bits


# ----------------------------------------------------------------------
# document
# ----------------------------------------------------------------------

def test_probe_log_missing_or_without_a_figure_fails(tmp_path):
    with pytest.raises(StudyError, match="no probe log"):
        levels_doc.probe_figures(tmp_path / "none.log")
    log = tmp_path / "probe.log"
    log.write_text("d_20ns = 1.2\nd_20ns = 1.2\n")
    with pytest.raises(StudyError, match="given twice"):
        levels_doc.probe_figures(log)
    log.write_text("d_20ns = high\n")
    with pytest.raises(StudyError, match="not a number"):
        levels_doc.probe_number(levels_doc.probe_figures(log), "d_20ns", "case")
    with pytest.raises(StudyError, match="no sum_20ns"):
        levels_doc.probe_number(levels_doc.probe_figures(log), "sum_20ns", "case")


@pytest.mark.parametrize("bench, probe, fails", [(0.8, 0.8099, False), (0.8, 0.8101, True),
                                                  (0.8101, 0.8, True)])
def test_bench_and_probe_just_inside_and_past_the_tolerance(bench, probe, fails):
    rows = [{"net": "sum", "bench": bench, "probe": probe}]
    if fails:
        with pytest.raises(StudyError, match="apart"):
            levels_doc.check_agreement(rows, "case")
    else:
        levels_doc.check_agreement(rows, "case")


def test_benches_of_two_commits_fail():
    levels = {"run": {"commit": "aaaaaaa", "date": "2026-12-20", "changed": False}, "cores": 2}
    claims = copy.deepcopy(levels)
    assert "over commit aaaaaaa on 2026-12-20, held to 2 cores" in \
        levels_doc.stamp_text(levels, claims, "make levels")
    claims["cores"] = 3
    with pytest.raises(StudyError, match="cores"):
        levels_doc.stamp_text(levels, claims, "make levels")
    claims["run"]["commit"] = "bbbbbbb"
    with pytest.raises(StudyError, match="commit"):
        levels_doc.stamp_text(levels, claims, "make levels")


def test_missing_bench_report_fails(tmp_path):
    with pytest.raises(StudyError, match="no bench report"):
        levels_doc.read_report(tmp_path / "levels.json", "oxadderdeck.study.levels")
    path = tmp_path / "levels.json"
    path.write_text(json.dumps({"generator": "oxadderdeck.study.claims"}))
    with pytest.raises(StudyError, match="not a report of"):
        levels_doc.read_report(path, "oxadderdeck.study.levels")


# ----------------------------------------------------------------------
# one small ngspice run
# ----------------------------------------------------------------------

def test_claims_bench_on_the_case_cell(tmp_path):
    def strong_n(report):
        report["vectors"]["11"]["N"]["drops"] = 0
        report["weak"] = []
    for path, misses in ((CASE, []), (case_report(tmp_path, strong_n), [("N", "11")])):
        claims = read_claims(path)
        runs = vector_runs("case_pass", claims, case_spec(), TYPICAL, OPTIONS, SETTINGS["claims"],
                           tmp_path / path.stem)
        execute_all(runs, 2)
        rows = compare("case_pass", claims, runs, SETTINGS["claims"])
        assert [(row["net"], row["vector"]) for row in rows if row["agrees"] is False] == misses
        weak = next(row for row in rows if (row["net"], row["vector"]) == ("N", "11"))
        assert 0.6 < weak["reading"] < 0.95


def test_cells_outside_the_library_are_refused():
    with pytest.raises(StudyError, match="not cells of the library"):
        chosen_cells(["oxa_fa9b_1", "nokit_cell"])
    assert chosen_cells([]) == chosen_cells(chosen_cells([]))
